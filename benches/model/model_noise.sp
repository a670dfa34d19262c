* Weilna model noise figure at 2.44 GHz

* noiseless 50 ohm source and load
.include weilna_model.spice
vsrc source 0 dc 0 ac 1
rsrc source rf_in 50 noisy=0
rload rf_out 0 50 noisy=0
cmix mix_out 0 100f

nlna rf_in rf_out mix_out 0 weilna

.control
pre_osdi weilna.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_out) vsrc lin 1 2.44g 2.44g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
