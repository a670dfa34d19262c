* Weilna asleep with a tone on rf_in
* Run by scripts/sleep_input.py (make sleep-input), which puts the corner's models, the cells
* and the top of a powerdown run in place of the include below and sets tone_dbm.
.include ../cells/weilna.spice

* asleep from the operating point: supply, pd and the reference source held from the start
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

* reference source on vdd as in benches/powerdown.sp: the pin pulled to vdd asleep stops it
biref vdd iref i = 10u * tanh(max(v(vdd, iref), 0) / 0.05)

* one tone at 2.44 GHz from 50 ohm, tone_dbm available; the EMF's amplitude is 2 sqrt(2 x 50 x P)
.param tone_dbm=-10
.param tone=2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))
vtone emf 0 dc 0 sin(0 {tone} 2.44g)
rsrc emf rf_in 50
rload rf_out 0 50
cmix mix_out 0 100f

xdut rf_in rf_out mix_out iref pd lp vdd 0 body body v_rep v_rep body body weilna_probed

.save v(emf) i(vdd) v(body) v(xdut.src)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* 1.5 us of tone at steps of at most 10 ps, 41 a period
* The body takes up the drive slowly: at -10 dBm the sleep current at tt climbs from 25 nA at
* 300 ns to 41 nA, and holds within 0.2% of that from 1.2 to 3 us; at ff_rhigh it holds within
* 0.1% from 500 ns to 1.5 us, and at 0 dBm at ff_rhigh it falls by 1.5% from 400 ns to 1 us.
tran 10p 1500n 0 10p
* the supply's branch current as ngspice signs it (negative while it delivers), body and M1's source
let emf = v(emf)
let vdd_branch = i(vdd)
let body = v(body)
let src = v(xdut.src)
wrdata sleep_input.txt emf vdd_branch body src
.endc
.end
