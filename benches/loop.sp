* Weilna body loop gain, broken at the OTA output
.include ../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* 50 ohm terminations, mixer gate on the tank
rsrc rf_in 0 50
rload rf_out 0 50
cmix mix_out 0 100f

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

* the circuit, probe in the OTA output wire
xdut rf_in rf_out mix_out iref pd lp vdd 0 probe_side body v_rep v_rep body body weilna_probed

* Tian probe
vprobe probe_side body dc 0 ac 1
iprobe 0 probe_side dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
echo "body_v = $&v(body)"
ac dec 40 10 1g
wrdata loop_voltage_run.txt v(probe_side) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_current_run.txt v(probe_side) i(vprobe)
.endc
.end
