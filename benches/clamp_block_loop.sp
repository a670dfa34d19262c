Weilna body clamp loop stability
.include ../cells/lna_clamp.spice

* Build the pbias reference
vsupply vdd 0 {vdd}
xbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 5u

* full-power units on pbias and the threshold's bypass on, or both off at half power; a row sets lp
.param lp=0
bfull pbias_full 0 v = {lp} * v(vdd) + (1 - {lp}) * v(pbias)
blpn lp_n 0 v = (1 - {lp}) * v(vdd)

* Load the body and force the OTA current in
vload_meter body load 0
xcap1 load 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcap2 load 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xload 0 0 0 load sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=72 as=83.52 ad=83.52 ps=617.76 pd=617.76
* The p-well to deep n-well junction (pw2dn, 400 um2 and 90 um) stands here as its zero-bias
* capacitance, 0.16 to 0.20 pF over the corners. The kit's pw2dn has a series resistance of
* 2e-12 ohm at that area, which corrupts both the operating point and the low-frequency admittance.
xwell load vdd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
iota 0 body 5u

* Break the body wire
* The inductor carries the DC bias, and each side is driven through its own 1 F capacitor, so each
* run reads one side's admittance at the common operating point.
lbreak body pin 1k
cside pin drive_clamp 1
cload body drive_load 1
vdrive_clamp drive_clamp 0 dc 0 ac 1
vdrive_load drive_load 0 dc 0 ac 0
vclamp_meter pin clamp_body 0
xclamp clamp_body pbias pbias_full lp_n vdd 0 lna_clamp

.control
set num_threads=1
save i(vclamp_meter) i(vload_meter) v(body)

* Settle the clamp on the forced current
op
let body_v = v(body)
echo "body_v = $&body_v"

* Drive the clamp side, then the load side
echo "reading the clamp admittance"
ac dec 40 1k 10g
alter vdrive_clamp ac = 0
alter vdrive_load ac = 1
echo "reading the load admittance"
ac dec 40 1k 10g

* Take the loop gain as the clamp admittance over the load admittance
let ratio = ac1.i(vclamp_meter) / ac2.i(vload_meter)
let ratio_mag = mag(ratio)
let ratio_phase = 180 * cph(ratio) / pi
let ugf_hz = -1
let phase_at_ugf = 1000
meas ac ugf_hz when ratio_mag=1 fall=1
meas ac phase_at_ugf find ratio_phase at=ugf_hz
let gain_1k_db = db(ratio_mag[0])
if ugf_hz < 0
  echo "error: the loop gain never crosses unity"
else
  let phase_margin_deg = 180 + phase_at_ugf
  echo "gain_1k_db = $&gain_1k_db"
  echo "ugf_hz = $&ugf_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
