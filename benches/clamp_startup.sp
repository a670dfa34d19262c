Weilna body clamp power-on
.include ../cells/lna_clamp.spice
.param ramp=1u

* Ramp the supply and the pbias reference together
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 pwl(0 0 {ramp} 5u)

* full-power units on pbias and the threshold's bypass on, or both off at half power; a row sets lp
.param lp=0
bfull pbias_full 0 v = {lp} * v(vdd) + (1 - {lp}) * v(pbias)
blpn lp_n 0 v = (1 - {lp}) * v(vdd)

* Push the OTA's full output current into body
xota1 body pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xota2 body pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Load the body
xcap1 body 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcap2 body 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xload 0 0 0 body sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=72 as=83.52 ad=83.52 ps=617.76 pd=617.76
* The p-well to deep n-well junction (pw2dn, 400 um2 and 90 um) stands here as its zero-bias
* capacitance, 0.16 to 0.20 pF over the corners. The kit's pw2dn has a series resistance of
* 2e-12 ohm at that area, so in transient it passes microamperes of rounding error at this bias.
xwell body vdd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

xclamp body pbias pbias_full lp_n vdd 0 lna_clamp

.control
set num_threads=1
save v(body)

* Ramp the supply in 1 us
echo "ramping the supply in 1 us"
tran 2n 10u uic
let peak = -1
let final = -1
meas tran peak max v(body)
meas tran final avg v(body) from=9u to=10u

* Ramp the supply in 20 ns
alterparam ramp=20n
reset
echo "ramping the supply in 20 ns"
tran 0.5n 10u uic
let peak = -1
meas tran peak max v(body)

* Check both runs and print the worse peak
let vbs_peak_slow_v = tran1.peak
let body_final_v = tran1.final
let vbs_peak_fast_v = tran2.peak
let failed = 0
if vbs_peak_slow_v < 0
  echo "error: no body peak in the 1 us ramp"
  let failed = 1
end
if body_final_v < 0.1
  echo "error: body did not rise, so the OTA current is missing"
  let failed = 1
end
if vbs_peak_fast_v < 0
  echo "error: no body peak in the 20 ns ramp"
  let failed = 1
end
if failed = 0
  let vbs_peak_v = vbs_peak_slow_v
  if vbs_peak_fast_v > vbs_peak_v
    let vbs_peak_v = vbs_peak_fast_v
  end
  echo "vbs_peak_slow_v = $&vbs_peak_slow_v"
  echo "vbs_peak_fast_v = $&vbs_peak_fast_v"
  echo "vbs_peak_v = $&vbs_peak_v"
  echo "body_final_v = $&body_final_v"
end
.endc
.end
