Matched 6 dB T attenuator between two 50 ohm ports
* k = 2: arms 50/3 ohm and shunt 200/3 ohm give S11 = S22 = 0 and S21 = S12 = 0.5, so mu = 1/|S12 S21| = 4.
vport1 in 0 dc 0 portnum 1 z0 50
vport2 out 0 dc 0 portnum 2 z0 50
rarm1 in mid {50/3}
rarm2 mid out {50/3}
rshunt mid 0 {200/3}

.control
set num_threads=1
set numdgt=12
sp dec 100 10meg 20.5g
let Rbase = 50
set wr_singlescale
set appendwrite
echo "# Hz S RI R 50" > attenuator.s2p
wrdata attenuator.s2p S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
