* Weilna model in a 50 ohm test set
.include weilna_model.spice

* 50 ohm ports, mixer gate on the tank
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmix mix_out 0 100f

nlna rf_in rf_out mix_out 0 weilna_tt

.control
pre_osdi ../build/weilna.osdi
set num_threads=1
sp lin 3 2.40g 2.48g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
echo "frequency (Hz), S21 (dB), S11 (dB)"
print frequency s21_db s11_db
.endc
.end
