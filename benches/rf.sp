* Weilna transducer gain of a -40 dBm tone in transient
.include ../cells/weilna.spice

* supply and reference ramps
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
riref vdd iref 20meg

* -40 dBm available from 50 ohm: 6.325 mV open-circuit amplitude, starting once the bias has settled
* The tone is one period of the sine in 16 straight pieces, repeated, because its corners make
* ngspice take 26 ps steps during the tone and coarse ones while the bias settles.
vsrc source 0 pwl(
+ 0.000p 0.0000m 25.615p 2.4205m 51.230p 4.4725m 76.844p 5.8435m 102.459p 6.3250m 128.074p 5.8435m 153.689p 4.4725m 179.303p 2.4205m 204.918p 0.0000m
+ 230.533p -2.4205m 256.148p -4.4725m 281.762p -5.8435m 307.377p -6.3250m 332.992p -5.8435m 358.607p -4.4725m 384.221p -2.4205m 409.836p 0.0000m
+ ) r=0 td=10u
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
tran 1n 10.04u 9.99u
wrdata rf.txt v(source) v(rf_out)
.endc
.end
