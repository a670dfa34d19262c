* Weilna model single-tone gain over input level
.include weilna_model.spice

* tone from 50 ohm, open-circuit amplitude set per level below
.param amplitude=2m
vsrc source 0 dc 0 sin(0 {amplitude} 2.44g)
rsrc source rf_in 50
rload rf_out 0 50
cmix mix_out 0 100f

nlna rf_in rf_out mix_out 0 weilna

.control
pre_osdi weilna.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(source) v(rf_out)
foreach level -50 -28
  let open_circuit = sqrt(8 * 50 * 10^(($level - 30) / 10))
  alterparam amplitude = $&open_circuit
  reset
  tran 8p 12n 0 8p
  wrdata tone{$level}.txt v(source) v(rf_out)
  destroy
end
.endc
.end
