* Weilna 2.4 GHz LNA

* leaf blocks
.include lna_core.spice
.include lna_replica.spice
.include lna_ota.spice
.include lna_bias.spice
.include lna_clamp.spice

* top cell, every probe point tied
.subckt weilna rf_in rf_out mix_out iref vdd vss
xlna rf_in rf_out mix_out iref vdd vss body body v_rep v_rep body body weilna_probed
.ends weilna

* Circuit with its probe points brought out
* Benches open the body loop between ota_out and body, force the OTA's inverting input apart
* from v_rep, and reach the clamp's and the core's body pins through ota_inn, clamp_body and core_body.
.subckt weilna_probed rf_in rf_out mix_out iref vdd vss ota_out body ota_inn v_rep clamp_body core_body

* coils, Q 10 at 2.44 GHz, off the drawn blocks
lg rf_in lg_q 9.9n
rlg lg_q lg_r 15.18
ls src_r ls_q 0.78n
rls ls_q vss 1.196
ld vdd ld_q 8.0n
rld ld_q tank_r 12.26

* Resistance of the drawn core that its capacitance-only extraction leaves out
* gate: 72 fingers of about 217 ohm in parallel, each poly finger fed from both ends
* through one contact (3.0 ohm), and the met1 and met4 strap from the vg pin (0.6 ohm)
rgate_estimate lg_r lg 3.6
* source: the met2 bands, the met3 bus to the src pin and the diffusion contacts
rsource_estimate src src_r 0.8
* tank: the met2 bands and the met3 bus from the M2 drains to the tank pin
rtank_estimate tank_r mix_out 0.5

* blocks
xcore lg vg src mix_out rf_out core_body vcas vdd vss lna_core
xreplica vgb body vcas i_rep vdd vss lna_replica
xota v_set ota_inn ota_out pbias vdd vss lna_ota
xbias iref vgb vg vcas pbias v_set i_rep v_rep vdd vss lna_bias
xclamp clamp_body pbias vdd vss lna_clamp

* estimated wire loads
xwbias iref vgb vg vcas pbias v_set i_rep v_rep vss wire_bias

.ends weilna_probed

* Wire loads, each block's nets to ground
* RF nets carry the M1 and tap wiring, 20 to 40 fF; bias nets 5 to 15 fF. The deep n-wells
* add about 120 aF/um2 from the well to the substrate and from the p-well to the well.
.subckt wire_core lg vg src tank rf_out body vcas vdd vss
clg lg vss 30f
cvg vg vss 20f
csrc src vss 40f
ctank tank vss 30f
crf rf_out vss 20f
cbody body vss 40f
cvcas vcas vss 20f
* deep n-well 40 x 35 um, p-well 30 x 25 um
cdeep vdd vss 170f
cpwell body vdd 90f
.ends wire_core

.subckt wire_replica vgb body vcas drain vdd vss
cvgb vgb vss 10f
cbody body vss 15f
cvcas vcas vss 10f
cdrain drain vss 10f
* deep n-well 20 x 18 um, p-well 12 x 10 um
cdeep vdd vss 43f
cpwell body vdd 14f
.ends wire_replica

.subckt wire_ota inp inn out pbias vss
cinp inp vss 5f
cinn inn vss 5f
cout out vss 10f
cpbias pbias vss 5f
.ends wire_ota

.subckt wire_bias iref vgb vg vcas pbias v_set i_rep v_rep vss
ciref iref vss 15f
cvgb vgb vss 10f
cvg vg vss 10f
cvcas vcas vss 10f
cpbias pbias vss 15f
cvset v_set vss 5f
cirep i_rep vss 10f
cvrep v_rep vss 5f
.ends wire_bias

.subckt wire_clamp body pbias vss
cbody body vss 10f
cpbias pbias vss 5f
.ends wire_clamp
