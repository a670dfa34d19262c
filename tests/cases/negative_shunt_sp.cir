Shunt negative resistance between two 50 ohm ports
* -200 ohm on the node that both ports share gives S11 = S22 = 1/7 and S21 = S12 = 8/7, so mu = 0.6.
vport1 node 0 dc 0 portnum 1 z0 50
vport2 node 0 dc 0 portnum 2 z0 50
rnegative node 0 -200

.control
set num_threads=1
set numdgt=12
sp dec 100 10meg 20.5g
let Rbase = 50
set wr_singlescale
set appendwrite
echo "# Hz S RI R 50" > negative_shunt.s2p
wrdata negative_shunt.s2p S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
