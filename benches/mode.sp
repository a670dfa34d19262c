* Weilna mode changes
.include ../cells/weilna.spice

* lp and pd edges: lp up and down awake, lp up asleep, lp down with sleep entry, lp up with a wake
.param t_lp_up=8u t_lp_down=16u t_sleep1=24u t_lp_asleep=27u t_wake1=30u
.param t_sleep2=38u t_wake2=42u t_sleep3=50u t_wake3=53u t_end=61u edge=20n

* supply and reference together in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vref_on ref_on 0 pwl(0 0 1u 1)

* reference source on vdd that needs about 0.1 V of headroom, so a pin pulled to vdd stops it
biref vdd iref i = 10u * v(ref_on) * tanh(max(v(vdd, iref), 0) / 0.05)

* controls at CMOS level
vpd_state pd_state 0 pwl(0 0 {t_sleep1} 0 {t_sleep1+edge} 1 {t_wake1} 1 {t_wake1+edge} 0
+ {t_sleep2} 0 {t_sleep2+edge} 1 {t_wake2} 1 {t_wake2+edge} 0 {t_sleep3} 0 {t_sleep3+edge} 1 {t_wake3} 1 {t_wake3+edge} 0)
vlp_state lp_state 0 pwl(0 0 {t_lp_up} 0 {t_lp_up+edge} 1 {t_lp_down} 1 {t_lp_down+edge} 0
+ {t_lp_asleep} 0 {t_lp_asleep+edge} 1 {t_sleep2} 1 {t_sleep2+edge} 0 {t_wake3} 0 {t_wake3+edge} 1)
bpd pd 0 v = v(vdd) * v(pd_state)
blp lp 0 v = v(vdd) * v(lp_state)

* 50 ohm terminations, mixer gate on the tank
rsrc rf_in 0 50
rload rf_out 0 50
cmix mix_out 0 100f

xdut rf_in rf_out mix_out iref pd lp vdd 0 body body v_rep v_rep body body weilna_probed

.save v(body) v(xdut.src) v(pd_state) v(lp_state) i(vdd) @r.xdut.rld[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 10n 61u
let core = @r.xdut.rld[i]
let vbs = v(body) - v(xdut.src)
let supply = -i(vdd)
let pd_level = v(pd_state)
let lp_level = v(lp_state)
wrdata mode.txt core vbs supply pd_level lp_level
.endc
.end
