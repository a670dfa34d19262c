* Weilna power-on
.include ../cells/weilna.spice

* supply and reference ramps, changed between runs
.param t_vdd=1u t_iref=0 r_iref=1u iref_on=1
vdd vdd 0 pwl(0 0 {t_vdd} {vdd})
iref vdd iref pwl(0 0 {t_iref} 0 {t_iref+r_iref} {10u*iref_on})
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

* M1's junction current, read where the core's body pin meets the body net
xdut rf_in rf_out mix_out iref pd lp vdd 0 body body v_rep v_rep body core_body weilna_probed
vjunction body core_body 0

* saved as a card, because reset drops a save command and a device probe left unsaved
* reads back as one number, its last value
.save v(body) v(xdut.src) v(xdut.xmacro.vcas) v(iref) v(vdd) i(vdd) i(vjunction) @r.xdut.rld[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* reference: vdd and iref together in 1 us
tran 10n 30u
let core = @r.xdut.rld[i]
let vbs = v(body) - v(xdut.src)
let supply = -i(vdd)
let junction = i(vjunction)
wrdata startup_reference.txt core vbs supply junction
meas tran body_v avg v(body) from=29u to=30u
meas tran vcas_v avg v(xdut.xmacro.vcas) from=29u to=30u
meas tran supply_v avg v(vdd) from=29u to=30u
meas tran iref_v avg v(iref) from=29u to=30u
let vcas_headroom_v = supply_v - vcas_v
let iref_headroom_v = supply_v - iref_v
echo "body_v = $&body_v"
echo "vcas_headroom_v = $&vcas_headroom_v"
echo "iref_headroom_v = $&iref_headroom_v"

* iref 5 us late
alterparam t_iref=5u
reset
tran 10n 35u
let core = @r.xdut.rld[i]
let vbs = v(body) - v(xdut.src)
let supply = -i(vdd)
wrdata startup_late.txt core vbs supply

* 20 ns supply edge
alterparam t_iref=0
alterparam t_vdd=20n
alterparam r_iref=20n
reset
tran 10n 30u
let core = @r.xdut.rld[i]
let vbs = v(body) - v(xdut.src)
let supply = -i(vdd)
wrdata startup_fast.txt core vbs supply

* iref missing
alterparam t_vdd=1u
alterparam r_iref=1u
alterparam iref_on=0
reset
tran 10n 30u
let core = @r.xdut.rld[i]
let vbs = v(body) - v(xdut.src)
let supply = -i(vdd)
wrdata startup_missing.txt core vbs supply
.endc
.end
