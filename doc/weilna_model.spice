* Weilna model cards, one for each sign-off corner
* written by scripts/datasheet_tables.py (make plots) from the model bench of
* signoff run signoff/weilna.toml (every block extracted)
.model weilna_tt weilna_model r_in=42.7479 l_in=9.3619e-09 c_in=4.59774e-13 gm=0.0105121 a3=8.39868 r_tank=1124.58 l_tank=9.10341e-09 c_tank=9.00013e-14 c1=3.25e-13 c2=4.5e-13 en=8.6855e-10 in=1.21126e-11
.model weilna_ss_cold weilna_model r_in=44.6494 l_in=8.81627e-09 c_in=4.92388e-13 gm=0.012713 a3=8.13734 r_tank=1248.02 l_tank=9.71407e-09 c_tank=8.72424e-14 c1=3.25e-13 c2=4.5e-13 en=7.12577e-10 in=9.64364e-12
.model weilna_ss_hot weilna_model r_in=44.692 l_in=8.65974e-09 c_in=4.8203e-13 gm=0.00931848 a3=11.4528 r_tank=1303.95 l_tank=9.68317e-09 c_tank=8.95673e-14 c1=3.25e-13 c2=4.5e-13 en=1.04099e-09 in=1.50465e-11
.model weilna_ff_cold weilna_model r_in=38.6727 l_in=1.10999e-08 c_in=3.9526e-13 gm=0.0114308 a3=2.25697 r_tank=809.537 l_tank=7.72878e-09 c_tank=1.41749e-13 c1=3.25e-13 c2=4.5e-13 en=6.90482e-10 in=9.10501e-12
.model weilna_ff_hot weilna_model r_in=39.2131 l_in=1.0521e-08 c_in=4.03963e-13 gm=0.00849757 a3=4.65052 r_tank=871.447 l_tank=7.68199e-09 c_tank=1.43199e-13 c1=3.25e-13 c2=4.5e-13 en=1.01127e-09 in=1.454e-11
.model weilna_ss_cold_rlow weilna_model r_in=41.3304 l_in=1.06833e-08 c_in=4.02455e-13 gm=0.0113577 a3=3.55297 r_tank=969.987 l_tank=7.63515e-09 c_tank=1.53329e-13 c1=3.25e-13 c2=4.5e-13 en=7.20906e-10 in=9.6895e-12
.model weilna_ff_hot_lowv weilna_model r_in=39.3745 l_in=1.04381e-08 c_in=4.07802e-13 gm=0.00847903 a3=4.37993 r_tank=868.097 l_tank=7.69614e-09 c_tank=1.43913e-13 c1=3.25e-13 c2=4.5e-13 en=1.01796e-09 in=1.47258e-11
.model weilna_ff_rhigh weilna_model r_in=42.847 l_in=8.74941e-09 c_in=4.9839e-13 gm=0.0110307 a3=6.71654 r_tank=1106.38 l_tank=1.00155e-08 c_tank=6.85816e-14 c1=3.25e-13 c2=4.5e-13 en=8.48003e-10 in=1.18254e-11
.model weilna_ss_hot_rlow weilna_model r_in=42.2935 l_in=1.0143e-08 c_in=4.10501e-13 gm=0.00872185 a3=6.3407 r_tank=1022.48 l_tank=7.61998e-09 c_tank=1.5531e-13 c1=3.25e-13 c2=4.5e-13 en=1.05809e-09 in=1.51252e-11
