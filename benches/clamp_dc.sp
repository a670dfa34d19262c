Weilna body clamp DC transfer
.include ../cells/lna_clamp.spice

* Build the pbias reference
vsupply vdd 0 {vdd}
vclampdd vdd clamp_vdd 0
xbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 5u

* full-power units on pbias and the threshold's bypass on, or both off at half power; a row sets lp
.param lp=0
bfull pbias_full 0 v = {lp} * v(clamp_vdd) + (1 - {lp}) * v(pbias)
blpn lp_n 0 v = (1 - {lp}) * v(clamp_vdd)

* Load the body
xcap1 body 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcap2 body 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xload 0 0 0 body sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=72 as=83.52 ad=83.52 ps=617.76 pd=617.76
xwell body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=400 perim=90

* Force body and read the clamp current in its own wire
vbody body 0 0
vsense body clamp_body 0
xclamp clamp_body pbias pbias_full lp_n clamp_vdd 0 lna_clamp

.control
set num_threads=1
save i(vsense) i(vclampdd) v(xclamp.vt)

* Sweep body
echo "sweeping body from 0 to 0.6 V"
dc vbody 0 0.6 0.5m

* mark every figure failed until its measure succeeds
let knee_v = -1
let knee_half_v = -1
let vt_v = -1
let leak = -1
let supply = -1
meas dc knee_v when i(vsense)=10u rise=1
meas dc knee_half_v when i(vsense)=5u rise=1
meas dc vt_v find v(xclamp.vt) at=0.22
meas dc leak find i(vsense) at=0.22
meas dc supply find i(vclampdd) at=0.22
let failed = 0
if knee_v < 0
  echo "error: the sink never reaches 10 uA"
  let failed = 1
end
if knee_half_v < 0
  echo "error: the sink never reaches 5 uA"
  let failed = 1
end
if vt_v < 0
  echo "error: no threshold reading"
  let failed = 1
end
if supply < 0
  echo "error: no supply reading"
  let failed = 1
end

* Read the sink 20 mV above the threshold
let sink_vt20 = -1
let vt20 = vt_v + 0.02
meas dc sink_vt20 find i(vsense) at=$&vt20
if sink_vt20 < 0
  echo "error: no sink reading above the threshold"
  let failed = 1
end

* Print the figures
if failed = 0
  let knee_above_vt_mv = (knee_v - vt_v) * 1e3
  let knee_half_above_vt_mv = (knee_half_v - vt_v) * 1e3
  let leak_ua_0v22 = leak * 1e6
  let sink_ua_vt20 = sink_vt20 * 1e6
  let supply_ua = supply * 1e6
  echo "knee_v = $&knee_v"
  echo "vt_v = $&vt_v"
  echo "knee_above_vt_mv = $&knee_above_vt_mv"
  echo "knee_half_above_vt_mv = $&knee_half_above_vt_mv"
  echo "leak_ua_0v22 = $&leak_ua_0v22"
  echo "sink_ua_vt20 = $&sink_ua_vt20"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
