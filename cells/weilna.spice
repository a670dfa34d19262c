* Weilna 2.4 GHz LNA

* leaf blocks
.include lna_core.spice
.include lna_replica.spice
.include lna_ota.spice
.include lna_bias.spice
.include lna_clamp.spice

* drawn macro over the leaves
.include weilna_core.spice

* top cell, every probe point tied
.subckt weilna rf_in rf_out mix_out iref pd lp vdd vss
xlna rf_in rf_out mix_out iref pd lp vdd vss body body v_rep v_rep body body weilna_probed
.ends weilna

* Circuit with its probe points brought out
* Benches open the body loop between ota_out and body, force the OTA's inverting input apart
* from v_rep, and reach the clamp's and the core's body pins through ota_inn, clamp_body and core_body.
.subckt weilna_probed rf_in rf_out mix_out iref pd lp vdd vss ota_out body ota_inn v_rep clamp_body core_body

* coils, Q 10 at 2.44 GHz, off the drawn blocks
lg rf_in lg_q 9.7n
rlg lg_q lg_r 14.87
ls src_r ls_q 0.78n
rls ls_q vss 1.196
ld vdd ld_q 7.97n
rld ld_q tank_r 12.22

* Resistance of the drawn macro that its capacitance-only extraction leaves out
* gate: 72 fingers of about 179 ohm in parallel (2.5 ohm), each 107 ohm poly finger fed from
* both ends through two stacked contacts (72 ohm for the two ends), the met1 and met4 strap
* from the vg pin (0.5 ohm), and the macro's met3 strap to its lg pin, 6.9 by 4 um (0.08 ohm)
rgate_estimate lg_r lg 3.08
* source: the met2 bands, the met3 bus to the src pin and the diffusion contacts, and the
* macro's met3 strap to its src pin, 0.6 um of the 3.5 um bus and 4.5 by 6 um (0.04 ohm)
rsource_estimate src src_r 0.84
* tank: the met2 bands and the met3 bus from the M2 drains to the tank pin, and the macro's
* met3 strap to its tank pin, 4.3 um of the 2 um bus and 4.5 by 6 um (0.14 ohm)
rtank_estimate tank_r mix_out 0.64
* choke feed: the bias block's vg pin is the choke's own head, its two segments meet on a short
* met1 bar, and the macro's 0.6 um met4 strap to the gate is about 110 um (9 ohm), all in
* series with its 42 kohm, so nothing is added
* rf_out: the macro's 13 by 4 um met4 strap (0.2 ohm) is left out beside the 50 ohm port

* blocks and their wiring
xmacro lg src mix_out rf_out iref pd lp vdd vss ota_out body ota_inn v_rep clamp_body core_body weilna_core

.ends weilna_probed

