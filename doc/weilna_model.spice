* Weilna model cards, one for each sign-off corner
* written by scripts/datasheet_tables.py (make plots) from the model bench of
* signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted)
.model weilna_tt weilna_model r_in=41.8019 l_in=9.3611e-09 c_in=4.6759e-13 gm=0.0104792 a3=8.52827 r_tank=1118.7 l_tank=9.0506e-09 c_tank=9.27361e-14 c1=3.25e-13 c2=4.5e-13 en=8.67736e-10 in=1.24108e-11
.model weilna_ss_cold weilna_model r_in=43.6371 l_in=8.84516e-09 c_in=4.99766e-13 gm=0.0126695 a3=8.30601 r_tank=1248.99 l_tank=9.63573e-09 c_tank=9.11751e-14 c1=3.25e-13 c2=4.5e-13 en=7.12054e-10 in=9.8683e-12
.model weilna_ss_hot weilna_model r_in=43.5823 l_in=8.70611e-09 c_in=4.88801e-13 gm=0.00925586 a3=11.5674 r_tank=1310.93 l_tank=9.55294e-09 c_tank=9.63295e-14 c1=3.25e-13 c2=4.5e-13 en=1.0392e-09 in=1.54202e-11
.model weilna_ff_cold weilna_model r_in=37.9341 l_in=1.10146e-08 c_in=4.03795e-13 gm=0.011445 a3=2.41633 r_tank=802.979 l_tank=7.7122e-09 c_tank=1.42425e-13 c1=3.25e-13 c2=4.5e-13 en=6.91218e-10 in=9.35681e-12
.model weilna_ff_hot weilna_model r_in=38.413 l_in=1.04635e-08 c_in=4.12285e-13 gm=0.00850024 a3=4.72659 r_tank=864.427 l_tank=7.6448e-09 c_tank=1.45545e-13 c1=3.25e-13 c2=4.5e-13 en=1.01043e-09 in=1.49102e-11
.model weilna_ss_cold_rlow weilna_model r_in=40.5356 l_in=1.06174e-08 c_in=4.10891e-13 gm=0.0113844 a3=3.38673 r_tank=963.232 l_tank=7.61966e-09 c_tank=1.5424e-13 c1=3.25e-13 c2=4.5e-13 en=7.20441e-10 in=9.92049e-12
.model weilna_ff_hot_lowv weilna_model r_in=38.5752 l_in=1.03808e-08 c_in=4.1628e-13 gm=0.00847413 a3=4.42116 r_tank=861.143 l_tank=7.65874e-09 c_tank=1.46284e-13 c1=3.25e-13 c2=4.5e-13 en=1.01784e-09 in=1.51121e-11
.model weilna_ff_rhigh weilna_model r_in=41.7894 l_in=8.79437e-09 c_in=5.04926e-13 gm=0.0109424 a3=7.03767 r_tank=1105.45 l_tank=9.89083e-09 c_tank=7.43674e-14 c1=3.25e-13 c2=4.5e-13 en=8.48125e-10 in=1.21366e-11
.model weilna_ss_hot_rlow weilna_model r_in=41.3976 l_in=1.00929e-08 c_in=4.19019e-13 gm=0.00870435 a3=6.28881 r_tank=1015.46 l_tank=7.58828e-09 c_tank=1.57516e-13 c1=3.25e-13 c2=4.5e-13 en=1.05688e-09 in=1.55171e-11
