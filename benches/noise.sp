* Weilna noise figure at 2.44 GHz
.include ../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* noiseless source and load, so inoise is the amplifier's own
* the model bench runs the deck with another source resistance too
.param rsource=50
vsrc source 0 dc 0 ac 1
rsrc source rf_in {rsource} noisy=0
rload rf_out 0 50 noisy=0
cmix mix_out 0 100f

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

xdut rf_in rf_out mix_out iref pd lp vdd 0 weilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "body_v = $&v(xdut.body)"
noise v(rf_out) vsrc lin 1 2.44g 2.44g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
