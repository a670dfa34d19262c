* Weilna drawn macro, every probe point tied

* weilna_core comes from cells/weilna_core.spice and the leaves from their own files.
.subckt weilna_ip lg src tank rf_out iref pd lp vdd vss
xmacro lg src tank rf_out iref pd lp vdd vss body body v_rep v_rep body body weilna_core
.ends weilna_ip
