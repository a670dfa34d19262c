* Weilna model two-tone intermodulation
.include weilna_model.spice

* -40 dBm available in each tone, 2.440 and 2.441 GHz, from 50 ohm
* At -30 dBm a cubic that puts IIP3 near -20 dBm already lifts the tones by 1 dB,
* which reads the intercept 1 dB high.
.param tone_dbm=-40
.param tone=sqrt(8 * 50 * pow(10, (tone_dbm - 30) / 10))
vlow source_low 0 dc 0 sin(0 {tone} 2.440g)
vhigh source source_low dc 0 sin(0 {tone} 2.441g)
rsrc source rf_in 50
rload rf_out 0 50
cmix mix_out 0 100f

nlna rf_in rf_out mix_out 0 weilna

.control
pre_osdi weilna.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(source) v(rf_out)

* 50 ns to settle, then 1 us, a whole period of the 1 MHz spacing, at a fixed 5 ps step
* Keep the default tolerances: with reltol=1e-6 ngspice shortens the step with the signal,
* and the uneven steps leave spurious products near 80 dB below the tones.
tran 5p 1.05u 0 5p
wrdata two_tone.txt v(source) v(rf_out)
.endc
.end
