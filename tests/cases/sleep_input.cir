Supply current and body-source peak with known answers
* The supply delivers 12 uA of DC, 300 uA of a 2.44 GHz tone and the half-wave of 40 uA of it,
* so its mean is 12 + 40/pi uA; body is 0.05 + 0.2 cos and M1's source -0.1 cos, so the
* body-source bias peaks at 0.35 V (its negative at 0.25 V). The source is -10 dBm available.
vdd vdd 0 1.2
bload vdd 0 i = 12u + 300u * sin(2 * pi * 2.44g * time + 0.3) + 40u * max(sin(2 * pi * 2.44g * time), 0)
vemf emf 0 dc 0 sin(0 0.2 2.44g)
bbody body 0 v = 0.05 + 0.2 * cos(2 * pi * 2.44g * time)
bsrc src 0 v = -0.1 * cos(2 * pi * 2.44g * time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 250n 0 10p
let vdd_branch = i(vdd)
wrdata sleep_input.txt emf vdd_branch body src
.endc
.end
