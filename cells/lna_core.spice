* Weilna cascode core

.subckt lna_core lg vg src tank rf_out body vcas vdd vss

* input device in the deep n-well p-well
* 72 x 4 um: 680 uA at 2.4 uA/um, gm/ID 18 and fT 5.5 GHz at tt
* fingers m1 72: n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15
* (typed out by cells/fingers.py)
xm1_1 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_2 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_3 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_4 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_5 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_6 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_7 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_8 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_9 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_10 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_11 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_12 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_13 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_14 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_15 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_16 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_17 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_18 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_19 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_20 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_21 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_22 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_23 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_24 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_25 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_26 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_27 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_28 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_29 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_30 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_31 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_32 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_33 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_34 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_35 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_36 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_37 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_38 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_39 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_40 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_41 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_42 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_43 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_44 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_45 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_46 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_47 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_48 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_49 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_50 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_51 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_52 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_53 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_54 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_55 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_56 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_57 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_58 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_59 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_60 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_61 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_62 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_63 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_64 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_65 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_66 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_67 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_68 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_69 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_70 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_71 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_72 n1 vg src body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cascode, lvt for headroom
* 48 x 4 um at 3.5 uA/um, the density of its replica copy; vcas stays 0.21 V below vdd at ss_cold
* fingers m2 48: tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
* (typed out by cells/fingers.py)
xm2_1 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_2 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_3 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_4 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_5 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_6 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_7 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_8 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_9 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_10 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_11 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_12 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_13 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_14 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_15 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_16 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_17 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_18 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_19 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_20 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_21 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_22 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_23 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_24 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_25 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_26 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_27 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_28 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_29 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_30 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_31 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_32 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_33 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_34 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_35 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_36 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_37 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_38 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_39 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_40 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_41 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_42 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_43 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_44 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_45 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_46 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_47 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_48 tank vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* gate DC block
* 3 pF: 22 ohm at 2.44 GHz, small beside the 180 ohm of M1's Cgs
xcdc vg lg sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* capacitive tap to the 50 ohm port
* C1 325 fF and C2 450 fF give the most S21 at ss_hot and ff_hot together on the extracted core,
* whose shared drain columns put less junction capacitance on the tank than the one-finger estimate
xc1 tank rf_out sky130_fd_pr__cap_mim_m3_1 w=12.75 l=12.75
xc2 rf_out c2_low sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* damping of C2 above the band
* 41 squares of met3, 2.0 ohm: outweighs the negative resistance that the tank shows above 6 GHz
* at 0.01 to 0.07 dB of S21 in the band, where C2 carries only a third of the port's current
rdamp c2_low vss sky130_fd_pr__res_generic_m3 w=0.5 l=20.55

* cascode gate decoupling
* 6 pF: 11 ohm at 2.44 GHz; with 2 pF vcas swung a seventh of the cascode node
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* body RF ground and loop compensation
* 6 pF: dominant pole of the body loop (UGF near 0.6 MHz) and 11 ohm at 2.44 GHz
xcbody body vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

.ends lna_core
