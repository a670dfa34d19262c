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
rlg lg_q lg 15.18
ls src ls_q 0.78n
rls ls_q vss 1.196
ld vdd ld_q 8.0n
rld ld_q mix_out 12.26

* blocks
xcore lg vg src mix_out rf_out core_body vcas vdd vss lna_core
xreplica vgb body vcas i_rep vdd vss lna_replica
xota v_set ota_inn ota_out pbias vdd vss lna_ota
xbias iref vgb vg vcas pbias v_set i_rep v_rep vdd vss lna_bias
xclamp clamp_body pbias vdd vss lna_clamp

* estimated wire loads
xwcore lg vg src mix_out rf_out body vcas vdd vss wire_core
xwreplica vgb body vcas i_rep vdd vss wire_replica
xwota v_set v_rep body pbias vss wire_ota
xwbias iref vgb vg vcas pbias v_set i_rep v_rep vss wire_bias
xwclamp body pbias vss wire_clamp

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
