* Weilna transistor two-tone intermodulation
.include ../../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* two tones of equal available power at 2.44 and 2.46 GHz from 50 ohm
* The 20 MHz spacing puts the tones and their third-order products at 2.42 and 2.48 GHz
* four bins apart in a 200 ns window, which holds whole periods of all four.
.param tone_dbm=-30
.param tone=sqrt(8 * 50 * pow(10, (tone_dbm - 30) / 10))
vlow source_low 0 dc 0 sin(0 {tone} 2.44g)
vhigh source source_low dc 0 sin(0 {tone} 2.46g)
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

* 420 ns, then the 200 ns window, from the operating point at a fixed 5 ps step
* The bias shifts under the drive for about 400 ns: at -30 dBm a window that starts at 20 ns
* reads the intercept 0.7 dB lower than one that starts at 420 ns, and later windows agree
* within 0.05 dB.
tran 5p 620n 0 5p
wrdata two_tone.txt v(source) v(rf_out)
.endc
.end
