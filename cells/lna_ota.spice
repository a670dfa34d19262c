* Weilna body-loop OTA

.subckt lna_ota inp inn out pbias pbias_full vdd vss

* tail, two PMOS units
* At half power the second is off; the loop's gain falls by half and its margin rises.
xmt_1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt_2 tail pbias_full vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, n-well tied to the tail to keep Vsg low
* 4 x 4/2 um each side: L 2 keeps the pair's output resistance up at 0.3 V of Vsd;
* 32 um2 a side for 1 mV of offset sigma
* fingers ma 4: nmirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xma_1 nmirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xma_2 nmirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xma_3 nmirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xma_4 nmirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mb 4: out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmb_1 out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb_2 out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb_3 out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb_4 out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* mirror load, lvt in weak inversion
* 8 x 4/2 um: the diode sits near 0.43 V, close to the body level on the output side,
* and the output stays saturated down to 0.1 V
* fingers mn 8: nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmn_1 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_2 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_3 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_4 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_5 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_6 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_7 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn_8 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* fingers mo 8: out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
* (typed out by cells/fingers.py)
xmo_1 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_2 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_3 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_4 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_5 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_6 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_7 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_8 out nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends lna_ota
