* Weilna stability from 10 MHz to 20 GHz
.include ../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* 50 ohm ports, mixer gate on the tank
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmix mix_out 0 100f

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

xdut rf_in rf_out mix_out iref pd lp vdd 0 weilna

.csparam Rbase=50

.control
set num_threads=1
set numdgt=12
op
echo "body_v = $&v(xdut.body)"

* stop above 20 GHz, because a decade sweep ends on its last grid point under the stop (19.95 GHz for 20g)
sp dec 100 10meg 20.5g

* write the record through wrdata with 12 digits
* Below 100 MHz mu sits within 1e-6 of 1, and wrs2p writes 7 digits whatever numdgt says.
set wr_singlescale
set appendwrite
echo "# Hz S RI R 50" > stability.s2p
wrdata stability.s2p S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
