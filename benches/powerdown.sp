* Weilna power-down and wake-up
.include ../cells/weilna.spice

* pd edges: asleep from power-on, first wake, sleep entry, second wake
.param t_wake1=8u t_sleep=28u t_wake2=40u t_end=60u edge=20n
.param t_tone=39.5u tone_v=0.2

* supply and reference together in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vref_on ref_on 0 pwl(0 0 1u 1)

* reference source on vdd that needs about 0.1 V of headroom, so a pin pulled to vdd stops it
biref vdd iref i = 10u * v(ref_on) * tanh(max(v(vdd, iref), 0) / 0.05)

* pd at CMOS level, high until the first wake
vpd_state pd_state 0 pwl(0 1 {t_wake1} 1 {t_wake1+edge} 0 {t_sleep} 0 {t_sleep+edge} 1 {t_wake2} 1 {t_wake2+edge} 0)
bpd pd 0 v = v(vdd) * v(pd_state)

* mode at CMOS level, lp high for half power; a row sets lp
.param lp=0
blp lp 0 v = {lp} * v(vdd)

* -10 dBm available at 2.44 GHz for the last 500 ns of sleep
vtone_on tone_on 0 pwl(0 0 {t_tone} 0 {t_tone+1n} 1 {t_wake2-1n} 1 {t_wake2} 0)
btone rf_src 0 v = {tone_v} * v(tone_on) * sin(2 * pi * 2.44g * time)
rsrc rf_src rf_in 50
rload rf_out 0 50
cmix mix_out 0 100f

xdut rf_in rf_out mix_out iref pd lp vdd 0 body body v_rep v_rep body body weilna_probed

.save v(body) v(xdut.src) v(iref) v(vdd) v(pd_state) v(tone_on) i(vdd) @r.xdut.rld[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* 20 ps steps while the tone is on
tran 10n 60u 0 10n
let core = @r.xdut.rld[i]
let vbs = v(body) - v(xdut.src)
let supply = -i(vdd)
let headroom = v(vdd) - v(iref)
let pd_level = v(pd_state)
let tone = v(tone_on)
let body = v(body)
wrdata powerdown.txt core vbs supply body headroom pd_level tone
.endc
.end
