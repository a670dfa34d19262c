* Weilna S-parameters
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
op
echo "body_v = $&v(xdut.body)"
sp lin 601 2.3g 2.6g
wrs2p sp.s2p
.endc
.end
