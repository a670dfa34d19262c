* Weilna clamp loop gain, OTA forced high
.include ../cells/weilna.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 20meg

* 50 ohm terminations, mixer gate on the tank
rsrc rf_in 0 50
rload rf_out 0 50
cmix mix_out 0 100f

* OTA forced high: its inverting input held low, so it drives its whole tail current into body
vforced v_forced 0 0.05

* awake
vpd pd 0 0

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

* the circuit, probe in the clamp's body wire
xdut rf_in rf_out mix_out iref pd lp vdd 0 body body v_forced v_rep probe_side body weilna_probed

* Tian probe
* x is the body side: the clamp senses and sinks at one port, so its loop gain is the ratio
* of its admittance to the load's, taken from the voltage run
vprobe body probe_side dc 0 ac 1
iprobe 0 body dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
echo "body_v = $&v(body)"
ac dec 40 10 1g
wrdata loop_voltage_run.txt v(body) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata loop_current_run.txt v(body) i(vprobe)
.endc
.end
