* Weilna body clamp

.subckt lna_clamp body pbias pbias_full lp_n vdd vss

* Set the threshold from four pbias units
* With one unit, its own Vth draw made 6.8% of V_T in a sigma of 8.3% at ss_cold_rlow, and four
* units bring the sigma to 5.9%. The rest is the pbias diode's draw, which every copy shares.
* One longer unit of the same area carried 16% less current than the diode, so the units keep L 1.
* At half power two units are off and the second resistor joins, so V_T holds at half the current.
* fingers ref 2: vt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* (typed out by cells/fingers.py)
xref_1 vt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref_2 vt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* fingers reff 2: vt pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* (typed out by cells/fingers.py)
xreff_1 vt pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreff_2 vt pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 32 kohm: V_T is 0.329 V typical, 0.259 V at ss -40 C res low, 0.390 V at ff 27 C res high,
* which sets the body-source peak at ff, 27 C, res high and the floor at ss, -40 C, res low
* about three sigma of mismatch from the 0.45 V and 0.22 V limits
* drawn as two 15.65 um segments, whose second head adds about 3% (0.339 V typical)
xres vt vt_tail vss sky130_fd_pr__res_high_po w=0.35 l=31.3
* second resistor, shorted while lp is low by a switch of about 80 ohm (under 1 mV of V_T)
xreslp vt_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=31.3
xsvt vt_tail lp_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Bias the input pair
* three units, 7.5 uA typical; 6.4 uA at ss_cold, where 0.16 V is left across them at the knee.
* At half power the third is off: 5 uA still sinks 10 uA within 25 mV of V_T, four times the
* OTA's half-power output.
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail3 tail pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Compare body with the threshold
* At the knee Vsg is 0.63 V at ss_cold, leaving 0.16 V across the tail, and 0.31 V at ff_hot, which
* keeps the drains 0.16 V below the tail. Half this width took 0.025 V from the tail at ss_cold and
* widened the knee's mismatch spread at ff_cold from 4.6 to 5.1 mV.
xinb mirror body tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32
xint sense vt tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32

* Subtract the body-side current
* The mirror has 8 of the diode's 10 fingers, so a fifth of the body-side current is left over and the
* sink reaches 10 uA 0 to 9 mV above V_T. With 9 of 10 the knee sat 7 to 14 mV above V_T.
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=10 as=2.9 ad=2.9 ps=25.8 pd=25.8
xmirror sense mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=8 as=2.32 ad=2.32 ps=20.64 pd=20.64

* Mirror the difference into the sink
* minimum L: at L 0.25 the knee sat up to 3 mV higher and the phase margin fell to 60 deg
xmaster sense sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 16 master fingers: 12 put the knee 16 mV above V_T at ff_cold, and 20 cut the phase margin to 58 deg
xsink body sense vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 as=18.56 ad=18.56 ps=137.28 pd=137.28

.ends lna_clamp
