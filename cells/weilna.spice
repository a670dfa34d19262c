* Weilna 2.4 GHz LNA

* leaf blocks
.include lna_core.spice
.include lna_replica.spice
.include lna_ota.spice
.include lna_bias.spice
.include lna_clamp.spice

* top cell, every probe point tied
.subckt weilna rf_in rf_out mix_out iref pd vdd vss
xlna rf_in rf_out mix_out iref pd vdd vss body body v_rep v_rep body body weilna_probed
.ends weilna

* Circuit with its probe points brought out
* Benches open the body loop between ota_out and body, force the OTA's inverting input apart
* from v_rep, and reach the clamp's and the core's body pins through ota_inn, clamp_body and core_body.
.subckt weilna_probed rf_in rf_out mix_out iref pd vdd vss ota_out body ota_inn v_rep clamp_body core_body

* coils, Q 10 at 2.44 GHz, off the drawn blocks
lg rf_in lg_q 9.9n
rlg lg_q lg_r 15.18
ls src_r ls_q 0.78n
rls ls_q vss 1.196
ld vdd ld_q 8.0n
rld ld_q tank_r 12.26

* Resistance of the drawn blocks that their capacitance-only extraction leaves out
* gate: 72 fingers of about 179 ohm in parallel (2.5 ohm), each 107 ohm poly finger fed from
* both ends through two stacked contacts (72 ohm for the two ends), and the met1 and met4
* strap from the vg pin (0.5 ohm)
rgate_estimate lg_r lg 3.0
* source: the met2 bands, the met3 bus to the src pin and the diffusion contacts
rsource_estimate src src_r 0.8
* tank: the met2 bands and the met3 bus from the M2 drains to the tank pin
rtank_estimate tank_r mix_out 0.5
* choke feed: the bias block's vg pin is the choke's own head, and its two segments meet on a
* short met1 bar of under 1 ohm, so nothing is added in series with its 37 kohm

* blocks
xcore lg vg src mix_out rf_out core_body vcas vdd vss lna_core
xreplica vgb body vcas i_rep vdd vss lna_replica
xota v_set ota_inn ota_out pbias vdd vss lna_ota
xbias iref pd vgb vg vcas pbias v_set i_rep v_rep body vdd vss lna_bias
xclamp clamp_body pbias vdd vss lna_clamp

.ends weilna_probed

