* Weilna model cards, one for each sign-off corner
* written by scripts/datasheet_tables.py (make plots) from the model bench of
* signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted)
.model weilna_tt weilna_model r_in=41.8432 l_in=9.36174e-09 c_in=4.67694e-13 gm=0.0105109 a3=8.33654 r_tank=1120 l_tank=9.12371e-09 c_tank=8.86001e-14 c1=3.25e-13 c2=4.5e-13 en=8.65441e-10 in=1.23457e-11
.model weilna_ss_cold weilna_model r_in=43.6642 l_in=8.83951e-09 c_in=5.00153e-13 gm=0.0126852 a3=8.06789 r_tank=1243.56 l_tank=9.73812e-09 c_tank=8.58276e-14 c1=3.25e-13 c2=4.5e-13 en=7.106e-10 in=9.82501e-12
.model weilna_ss_hot weilna_model r_in=43.659 l_in=8.69447e-09 c_in=4.89535e-13 gm=0.00928496 a3=11.3096 r_tank=1300.29 l_tank=9.70357e-09 c_tank=8.83627e-14 c1=3.25e-13 c2=4.5e-13 en=1.03573e-09 in=1.53275e-11
.model weilna_ff_cold weilna_model r_in=37.9382 l_in=1.10294e-08 c_in=4.03284e-13 gm=0.0114612 a3=2.31035 r_tank=804.406 l_tank=7.74946e-09 c_tank=1.39731e-13 c1=3.25e-13 c2=4.5e-13 en=6.8986e-10 in=9.3137e-12
.model weilna_ff_hot weilna_model r_in=38.4336 l_in=1.04791e-08 c_in=4.11793e-13 gm=0.00852313 a3=4.62413 r_tank=866.83 l_tank=7.69818e-09 c_tank=1.41624e-13 c1=3.25e-13 c2=4.5e-13 en=1.00734e-09 in=1.48288e-11
.model weilna_ss_cold_rlow weilna_model r_in=40.5163 l_in=1.06346e-08 c_in=4.10304e-13 gm=0.0114062 a3=3.16122 r_tank=964.668 l_tank=7.64985e-09 c_tank=1.51934e-13 c1=3.25e-13 c2=4.5e-13 en=7.18622e-10 in=9.87048e-12
.model weilna_ff_hot_lowv weilna_model r_in=38.5964 l_in=1.03992e-08 c_in=4.15691e-13 gm=0.00850478 a3=4.29381 r_tank=863.445 l_tank=7.71234e-09 c_tank=1.42347e-13 c1=3.25e-13 c2=4.5e-13 en=1.01417e-09 in=1.50162e-11
.model weilna_ff_rhigh weilna_model r_in=41.8744 l_in=8.7798e-09 c_in=5.05852e-13 gm=0.0109647 a3=6.89634 r_tank=1102.76 l_tank=1.00457e-08 c_tank=6.68296e-14 c1=3.25e-13 c2=4.5e-13 en=8.46324e-10 in=1.20797e-11
.model weilna_ss_hot_rlow weilna_model r_in=41.4085 l_in=1.0114e-08 c_in=4.1833e-13 gm=0.00874142 a3=6.0111 r_tank=1017.85 l_tank=7.63226e-09 c_tank=1.54135e-13 c1=3.25e-13 c2=4.5e-13 en=1.05241e-09 in=1.54068e-11
