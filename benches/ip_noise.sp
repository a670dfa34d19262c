* Weilna drawn macro noise figure at 2.44 GHz, coils in the bench
.include ../cells/lna_core.spice
.include ../cells/lna_replica.spice
.include ../cells/lna_ota.spice
.include ../cells/lna_bias.spice
.include ../cells/lna_clamp.spice
.include ../cells/weilna_core.spice
.include ../cells/weilna_ip.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* coils, Q 10 at 2.44 GHz, with the resistance the extraction leaves out
lg rf_in lg_q 9.7n
rlg lg_q lg_r 14.87
rgate_estimate lg_r lg 3.08
rsource_estimate src src_r 0.84
ls src_r ls_q 0.78n
rls ls_q 0 1.196
ld vdd ld_q 7.97n
rld ld_q tank_r 12.22
rtank_estimate tank_r mix_out 0.64

* noiseless source and load, so inoise is the amplifier's own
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

xdut lg src mix_out rf_out iref pd lp vdd 0 weilna_ip

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(rf_out) vsrc lin 1 2.44g 2.44g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
