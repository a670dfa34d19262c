* Weilna single-tone gain over input level
.include ../../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* tone from 50 ohm, open-circuit amplitude set per level below
.param amplitude=2m
vsrc source 0 dc 0 sin(0 {amplitude} 2.44g)
rsrc source rf_in 50
rload rf_out 0 50
cmix mix_out 0 100f

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

xdut rf_in rf_out mix_out iref pd lp vdd 0 weilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(source) v(rf_out)

* Every level takes the same fixed 8 ps step, so the integration error is the same at each
* level and cancels in the gain's change with level. The run starts from the operating point,
* and the tank settles within 4 ns.
foreach level -50 -44 -38 -34 -31 -28
  let open_circuit = sqrt(8 * 50 * 10^(($level - 30) / 10))
  alterparam amplitude = $&open_circuit
  reset
  tran 8p 12n 0 8p
  wrdata tone{$level}.txt v(source) v(rf_out)
  destroy
end
.endc
.end
