* Weilna drawn macro with its probe points brought out

* The leaf subcircuits come from their own files in cells/.
.subckt weilna_core lg src tank rf_out iref pd lp vdd vss ota_out body ota_inn v_rep clamp_body core_body
xcore lg vg src tank rf_out core_body vcas vdd vss lna_core
xreplica vgb body vcas i_rep vdd vss lna_replica
xota v_set ota_inn ota_out pbias pbias_full vdd vss lna_ota
xbias iref pd lp lp_n vgb vg vcas pbias pbias_full v_set i_rep v_rep body vdd vss lna_bias
xclamp clamp_body pbias pbias_full lp_n vdd vss lna_clamp
.ends weilna_core
