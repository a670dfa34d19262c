* Weilna model cards, one for each sign-off corner
* written by scripts/datasheet_tables.py (make plots) from the model bench of
* signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted)
.model weilna_tt weilna_model r_in=41.8422 l_in=9.36141e-09 c_in=4.67694e-13 gm=0.0105061 a3=8.32709 r_tank=1120.11 l_tank=9.12365e-09 c_tank=8.8601e-14 c1=3.25e-13 c2=4.5e-13 en=8.65598e-10 in=1.23493e-11
.model weilna_ss_cold weilna_model r_in=43.6601 l_in=8.83954e-09 c_in=5.00128e-13 gm=0.0126754 a3=8.06187 r_tank=1243.73 l_tank=9.73804e-09 c_tank=8.58295e-14 c1=3.25e-13 c2=4.5e-13 en=7.10769e-10 in=9.82915e-12
.model weilna_ss_hot weilna_model r_in=43.6573 l_in=8.69437e-09 c_in=4.8951e-13 gm=0.00927792 a3=11.3305 r_tank=1300.43 l_tank=9.70347e-09 c_tank=8.83666e-14 c1=3.25e-13 c2=4.5e-13 en=1.03605e-09 in=1.53343e-11
.model weilna_ff_cold weilna_model r_in=37.9375 l_in=1.10291e-08 c_in=4.03293e-13 gm=0.0114586 a3=2.28715 r_tank=804.454 l_tank=7.74939e-09 c_tank=1.39732e-13 c1=3.25e-13 c2=4.5e-13 en=6.89917e-10 in=9.3152e-12
.model weilna_ff_hot weilna_model r_in=38.4339 l_in=1.04787e-08 c_in=4.118e-13 gm=0.00852101 a3=4.62247 r_tank=866.881 l_tank=7.69811e-09 c_tank=1.41625e-13 c1=3.25e-13 c2=4.5e-13 en=1.00746e-09 in=1.48315e-11
.model weilna_ss_cold_rlow weilna_model r_in=40.5145 l_in=1.06337e-08 c_in=4.10326e-13 gm=0.011399 a3=3.14461 r_tank=964.784 l_tank=7.64976e-09 c_tank=1.51937e-13 c1=3.25e-13 c2=4.5e-13 en=7.18794e-10 in=9.87456e-12
.model weilna_ff_hot_lowv weilna_model r_in=38.5969 l_in=1.03985e-08 c_in=4.15704e-13 gm=0.00850131 a3=4.29605 r_tank=863.524 l_tank=7.71224e-09 c_tank=1.4235e-13 c1=3.25e-13 c2=4.5e-13 en=1.01437e-09 in=1.50206e-11
.model weilna_ff_rhigh weilna_model r_in=41.873 l_in=8.77981e-09 c_in=5.05836e-13 gm=0.0109603 a3=6.88779 r_tank=1102.86 l_tank=1.00456e-08 c_tank=6.68299e-14 c1=3.25e-13 c2=4.5e-13 en=8.46442e-10 in=1.20826e-11
.model weilna_ss_hot_rlow weilna_model r_in=41.409 l_in=1.0113e-08 c_in=4.1835e-13 gm=0.0087359 a3=6.01396 r_tank=1017.96 l_tank=7.63218e-09 c_tank=1.54139e-13 c1=3.25e-13 c2=4.5e-13 en=1.05274e-09 in=1.54136e-11
