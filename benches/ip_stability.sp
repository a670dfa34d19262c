* Weilna drawn macro stability from 10 MHz to 20 GHz, coils in the bench
.include ../cells/lna_core.spice
.include ../cells/lna_replica.spice
.include ../cells/lna_ota.spice
.include ../cells/lna_bias.spice
.include ../cells/lna_clamp.spice
.include ../cells/weilna_core.spice
.include ../cells/weilna_ip.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* coils, Q 10 at 2.44 GHz, with the resistance the extraction leaves out
lg rf_in lg_q 9.7n
rlg lg_q lg_r 14.87
rgate_estimate lg_r lg 3.08
rsource_estimate src src_r 0.84
ls src_r ls_q 0.78n
rls ls_q 0 1.196
ld vdd ld_q 7.97n
rld ld_q tank_r 12.22
rtank_estimate tank_r mix_out 0.64

* 50 ohm ports, mixer gate on the tank
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmix mix_out 0 100f

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

xdut lg src mix_out rf_out iref pd lp vdd 0 weilna_ip

.csparam Rbase=50

.control
set num_threads=1
set numdgt=12
op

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
