* Weilna model S-parameters
.include weilna_model.spice

* 50 ohm ports, mixer gate on the tank
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmix mix_out 0 100f

nlna rf_in rf_out mix_out 0 weilna

.csparam Rbase=50

.control
pre_osdi weilna.osdi
set num_threads=1
sp lin 601 2.3g 2.6g
wrs2p sp.s2p
.endc
.end
