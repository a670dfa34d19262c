* Weilna replica

.subckt lna_replica vgb body vcas drain vdd vss

* one-eighth copy of M1 on the shared body
* 9 x 4 um, the same fingers as M1; 36 um keeps its Vth mismatch near 2 mV
* fingers m1 9: n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15
* (typed out by cells/fingers.py)
xm1_1 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_2 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_3 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_4 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_5 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_6 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_7 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_8 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1_9 n1 vgb vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* one-eighth copy of M2
* fingers m2 6: drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
* (typed out by cells/fingers.py)
xm2_1 drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_2 drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_3 drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_4 drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_5 drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2_6 drain vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends lna_replica
