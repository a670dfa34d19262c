* Noise parameters of a known network, as benches/touchstone.sp runs them
* Rse 10 ohm, then 2 nH, then Rp 1 kohm to ground, read by an ideal buffer, all at 290 K:
* Zopt = sqrt(Rse (Rse + Rp)) - j w L, Fmin = 1 + 2 (sqrt(Rse (Rse + Rp)) + Rse) / Rp,
* Rn = Rse + (Rse^2 + (w L)^2) / Rp
.temp 16.85

* noisy_network
.subckt noisy_network in out
rse in a 10
lse a b 2n
rp b 0 1k
ebuffer out 0 b 0 10
.ends noisy_network

* ports behind the resistors that the noise runs open
vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
rport_in port_in rf_in 1e-6 noisy=0
vp2 port_out 0 dc 0 ac 0 portnum 2 z0 50
rport_out port_out rf_out 1e-6 noisy=0

* noise source and load, open for the S-parameters
vsrc source 0 dc 0 ac 1
rsrc source source_c 1e12 noisy=0
csrc source_c rf_in 1u
rdc source_c rf_in 1e6 noisy=0
rload rf_out 0 1e12 noisy=0

xdut rf_in rf_out noisy_network

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
op

* S-parameters
set sweep = "dec 10 100meg 10g"
sp $sweep
wrdata sparameters.txt s_1_1 s_2_1 s_1_2 s_2_2

* open the ports, load the output
alter rport_in = 1e12
alter rport_out = 1e12
alter rload = 50

* 50 ohm
set rs = 50
set cs = 1u
alter rsrc = $rs
alter csrc = $cs
noise v(rf_out) vsrc $sweep
setplot previous
let source_z = $rs + 1/(1e-6 + j(2*pi*frequency*$cs))
wrdata noise_r50.txt inoise_spectrum source_z

* 25 ohm
set rs = 25
set cs = 1u
alter rsrc = $rs
alter csrc = $cs
noise v(rf_out) vsrc $sweep
setplot previous
let source_z = $rs + 1/(1e-6 + j(2*pi*frequency*$cs))
wrdata noise_r25.txt inoise_spectrum source_z

* 100 ohm
set rs = 100
set cs = 1u
alter rsrc = $rs
alter csrc = $cs
noise v(rf_out) vsrc $sweep
setplot previous
let source_z = $rs + 1/(1e-6 + j(2*pi*frequency*$cs))
wrdata noise_r100.txt inoise_spectrum source_z

* 50 ohm and 1.3 pF, -50 ohm reactance at 2.45 GHz and more below
set rs = 50
set cs = 1.3p
alter rsrc = $rs
alter csrc = $cs
noise v(rf_out) vsrc $sweep
setplot previous
let source_z = $rs + 1/(1e-6 + j(2*pi*frequency*$cs))
wrdata noise_r50_c1p3.txt inoise_spectrum source_z

* 50 ohm and 0.2 pF, -40 ohm reactance at 20 GHz
set rs = 50
set cs = 0.2p
alter rsrc = $rs
alter csrc = $cs
noise v(rf_out) vsrc $sweep
setplot previous
let source_z = $rs + 1/(1e-6 + j(2*pi*frequency*$cs))
wrdata noise_r50_c0p2.txt inoise_spectrum source_z
.endc
.end
