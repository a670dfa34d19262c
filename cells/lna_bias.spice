* Weilna bias

.subckt lna_bias iref pd lp lp_n vgb vg vcas pbias pbias_full v_set i_rep v_rep body vdd vss

* reference diode, long channel for matching
* 4 x 4/2 um at 10 uA; each copy below has two of its fingers
* fingers mr 4: iref iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2
* (typed out by cells/fingers.py)
xmr_1 iref iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmr_2 iref iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmr_3 iref iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmr_4 iref iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pbias reference, one and a half times iref
* six fingers a side: with two, the diode's draw, which every pbias copy shares,
* was two thirds of the clamp threshold's spread. At half power four a side are off, so
* pbias keeps its voltage at a third of the current.
* fingers mq 2: pbias iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2
* (typed out by cells/fingers.py)
xmq_1 pbias iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmq_2 pbias iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mqf 4: pbias iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2
* (typed out by cells/fingers.py)
xmqf_1 pbias iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqf_2 pbias iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqf_3 pbias iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqf_4 pbias iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* six units of 2.5 uA; every PMOS unit below is w=2 l=1 at Vsg near 0.55 V
* fingers mpd 2: pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* (typed out by cells/fingers.py)
xmpd_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpd_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* fingers mpdf 4: pbias pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* (typed out by cells/fingers.py)
xmpdf_1 pbias pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpdf_2 pbias pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpdf_3 pbias pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpdf_4 pbias pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gate-bias diode, M1's fingers with the body at ground, fed 47.5 uA by 19 set-point units
* Fed from the set-point diode, a set current that runs high raises the diode's current alike,
* so the body holds; fed from pbias, the two diodes' draws added 13 mV to the body's sigma.
* At half power nine units and half the diode are off: the diode keeps M1's density on a
* quarter of the feed, which leaves 12 uA more for the core.
* fingers mg 10: gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmg_1 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_2 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_3 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_4 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_5 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_6 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_7 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_8 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_9 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmg_10 gate pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mgf 9: gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmgf_1 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_2 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_3 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_4 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_5 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_6 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_7 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_8 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgf_9 gate pset_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 8 x 4 um at 5.9 uA a finger puts the body near 0.17 V at ff, 85 C, 1.14 V, and 0.11 V at ss, -40 C;
* eight fingers keep its Vth sigma near 2.2 mV, about 13 mV of body
* fingers md 4: nd gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* (typed out by cells/fingers.py)
xmd_1 nd gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmd_2 nd gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmd_3 nd gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmd_4 nd gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mdf 4: nd gate_full vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* (typed out by cells/fingers.py)
xmdf_1 nd gate_full vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdf_2 nd gate_full vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdf_3 nd gate_full vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdf_4 nd gate_full vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* diode cascode, holds the diode's drain at M1's Vds
* 14.4 um carries 3.3 uA/um, the density of M2, so its Vgs is M2's
xmdc gate vcas nd vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.15 nf=1 as=4.176 ad=4.176 ps=29.38 pd=29.38

* bias line filter
* 20 kohm and 1 pF: a 8 MHz pole between the diode and the gates
xrf gate vgb vss sky130_fd_pr__res_high_po w=0.35 l=19.9
xcf vgb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gate choke
* 37 kohm: 0.05 dB of noise figure beside the 50 ohm source seen at the gate
xrch vgb vg vss sky130_fd_pr__res_high_po w=0.35 l=37

* cascode bias, Vgs of an M2 copy plus 0.2 V
* one unit into an 80 kohm res_high_po and a 0.72 um lvt diode at M2's 3.5 uA/um
* fingers mpc 1: vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* (typed out by cells/fingers.py)
xmpc_1 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmcd vcas vcas ncas vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.15 nf=1 as=0.21 ad=0.21 ps=2.02 pd=2.02
xrcas ncas vss vss sky130_fd_pr__res_high_po w=0.35 l=80.2

* set point, four large units into 25 kohm
* v_set 0.25 V; the long 1 um wide resistor is drawn like the sense resistor, for matching.
* At half power two units are off and a second 25 kohm joins each of the set and sense
* resistors, so v_set stays near 0.25 V and the OTA's offset keeps its share.
* The set and sense copies use 4/2 um units from a diode of their own: with w=2 l=1 units
* the core current's sigma over 20 samples at tt was 9%, with these 4.1%.
* The diode side has four units a side, as many as the reference diode and the set copy.
* fingers mqs 2: pset iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2
* (typed out by cells/fingers.py)
xmqs_1 pset iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqs_2 pset iref iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mqsf 2: pset iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2
* (typed out by cells/fingers.py)
xmqsf_1 pset iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqsf_2 pset iref_full iref_return vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers msd 4: pset pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmsd_1 pset pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd_2 pset pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd_3 pset pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd_4 pset pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mps 4: v_set pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmps_1 v_set pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmps_2 v_set pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmps_3 v_set pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmps_4 v_set pset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrset v_set set_tail vss sky130_fd_pr__res_high_po w=1 l=76
* second segment, shorted while lp is low; the switch's few ohms sit in both resistors alike
xrsetlp set_tail vss vss sky130_fd_pr__res_high_po w=1 l=76
xsset set_tail lp_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* replica current sense, 32 to 4 units
* the replica's 80 uA folds into 10 uA, so v_rep meets v_set when the core carries 8 x 80 uA;
* the OTA's 9 mV of systematic offset adds 4%
* fingers mrd 32: i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmrd_1 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_2 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_3 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_4 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_5 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_6 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_7 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_8 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_9 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_10 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_11 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_12 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_13 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_14 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_15 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_16 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_17 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_18 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_19 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_20 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_21 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_22 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_23 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_24 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_25 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_26 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_27 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_28 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_29 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_30 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_31 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrd_32 i_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mrs 4: v_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmrs_1 v_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrs_2 v_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrs_3 v_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrs_4 v_rep i_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrrep v_rep rep_tail vss sky130_fd_pr__res_high_po w=1 l=76
* 70.8 um, 7% under its partner: at half power the core runs at 0.52 of full, which S21 at tt needs
xrreplp rep_tail vss vss sky130_fd_pr__res_high_po w=1 l=70.8
xsrep rep_tail lp_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-down inverter
xinvp pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reference mirror's return switch
* A series pfet at the pin took the reference source's headroom: 20/0.35 um lvt left 0.39 V at
* ss, -40 C, 1.14 V but leaked 2.4 uA asleep at ff, 85 C, and 40/1 um left 0.32 V. This footer
* under the diode and its copies drops 5 mV, which every copy shares.
xsref iref_return pd_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* asleep, every pfet diode and the reference pin to vdd
xupref iref pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuppbias pbias pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuppset pset pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xupirep i_rep pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* asleep, the diode, gate, cascode and body lines to vss
* The body switch stays off while awake; its leakage at ff, 85 C is far below the OTA's drive.
xdnnd nd pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdnvgb vgb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdnvcas vcas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdnbody body pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The gate's own switch damps the input asleep: with M1 off nothing else loads Lg, and a
* tone's rectified current through the cascode is most of the sleep current.
xdnvg vg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* half-power inverter, its output also to the clamp
xinvlpp lp_n lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvlpn lp_n lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* full-power units' gates
* passed from iref, pbias, pset and the gate diode while lp is low, held off while it is high.
* The gates carry no current, but minimum regular-Vt pass devices left iref_full 0.1 V above iref
* for microseconds after power-on at ss, -40 C, which drove the core to 8 mA; 4 um lvt devices
* follow within nanoseconds.
xpassin iref_full lp_n iref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpassip iref_full lp iref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoffin iref_full lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpasspn pbias_full lp_n pbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpasspp pbias_full lp pbias vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoffp pbias_full lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpasssn pset_full lp_n pset vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpasssp pset_full lp pset vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoffs pset_full lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpassgn gate_full lp_n gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpassgp gate_full lp gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoffg gate_full lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends lna_bias
