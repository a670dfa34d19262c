* Weilna S-parameters and noise parameters, 10 MHz to 20 GHz
.include ../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

* 50 ohm ports for the S-parameters, mixer gate on the tank. Each port meets the IP through a
* noiseless resistor that the noise runs raise to 1 Tohm, since the ports' own resistors would
* add their noise to the IP's.
vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
rport_in port_in rf_in 1e-6 noisy=0
vp2 port_out 0 dc 0 ac 0 portnum 2 z0 50
rport_out port_out rf_out 1e-6 noisy=0
cmix mix_out 0 100f

* Noiseless source and load of the noise runs, open at 1 Tohm for the S-parameters. Each run
* alters the source's series resistance and capacitance. The resistor rdc across the capacitor
* keeps a DC path to the input, which the IP blocks on chip, and counts in the source impedance.
vsrc source 0 dc 0 ac 1
rsrc source source_c 1e12 noisy=0
csrc source_c rf_in 1u
rdc source_c rf_in 1e6 noisy=0
rload rf_out 0 1e12 noisy=0

xdut rf_in rf_out mix_out iref pd lp vdd 0 weilna

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
echo "body_v = $&v(xdut.body)"

* Start a little under 10 MHz, so that 2.44 GHz is a point of the grid, and stop above 20 GHz,
* since a decade sweep ends on its last point under the stop (20.29 GHz here).
set sweep = "dec 100 9.940079meg 20.5g"

* S-parameters; wrs2p keeps 7 digits, too few near the unit circle, so wrdata writes them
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
