* Weilna model cards, one for each sign-off corner
* written by scripts/datasheet_tables.py (make plots) from the model bench of
* signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, model, noise, powerdown, rf, sp, stability, startup)
.model weilna_tt weilna_model r_in=41.0915 l_in=9.13306e-09 c_in=4.74357e-13 gm=0.0105144 a3=8.59523 r_tank=1106.79 l_tank=9.04044e-09 c_tank=9.37036e-14 c1=3.25e-13 c2=4.5e-13 en=8.65239e-10 in=1.2493e-11
.model weilna_ss_cold weilna_model r_in=42.8267 l_in=8.64879e-09 c_in=5.05534e-13 gm=0.0126538 a3=8.36665 r_tank=1224.22 l_tank=9.62489e-09 c_tank=9.17922e-14 c1=3.25e-13 c2=4.5e-13 en=7.10087e-10 in=9.94863e-12
.model weilna_ss_hot weilna_model r_in=42.7928 l_in=8.51573e-09 c_in=4.94598e-13 gm=0.0092592 a3=11.7102 r_tank=1278.09 l_tank=9.59245e-09 c_tank=9.43085e-14 c1=3.25e-13 c2=4.5e-13 en=1.03668e-09 in=1.55242e-11
.model weilna_ff_cold weilna_model r_in=37.3744 l_in=1.07524e-08 c_in=4.09938e-13 gm=0.0115154 a3=2.40579 r_tank=800.38 l_tank=7.69848e-09 c_tank=1.44172e-13 c1=3.25e-13 c2=4.5e-13 en=6.88038e-10 in=9.38765e-12
.model weilna_ff_hot weilna_model r_in=37.8132 l_in=1.02123e-08 c_in=4.18563e-13 gm=0.00853682 a3=4.74648 r_tank=861.33 l_tank=7.65279e-09 c_tank=1.45799e-13 c1=3.25e-13 c2=4.5e-13 en=1.00761e-09 in=1.49915e-11
.model weilna_ss_cold_rlow weilna_model r_in=39.8126 l_in=1.03554e-08 c_in=4.17415e-13 gm=0.011427 a3=3.66398 r_tank=956.318 l_tank=7.60463e-09 c_tank=1.56153e-13 c1=3.25e-13 c2=4.5e-13 en=7.18112e-10 in=9.99434e-12
.model weilna_ff_hot_lowv weilna_model r_in=37.9656 l_in=1.01341e-08 c_in=4.22439e-13 gm=0.00851583 a3=4.46732 r_tank=858.075 l_tank=7.66559e-09 c_tank=1.46607e-13 c1=3.25e-13 c2=4.5e-13 en=1.01442e-09 in=1.51819e-11
.model weilna_ff_rhigh weilna_model r_in=41.1612 l_in=8.58256e-09 c_in=5.11653e-13 gm=0.0109757 a3=6.88726 r_tank=1088.84 l_tank=9.928e-09 c_tank=7.26306e-14 c1=3.25e-13 c2=4.5e-13 en=8.45199e-10 in=1.21939e-11
.model weilna_ss_hot_rlow weilna_model r_in=40.6466 l_in=9.85223e-09 c_in=4.25361e-13 gm=0.00875306 a3=6.3971 r_tank=1007.6 l_tank=7.58961e-09 c_tank=1.58253e-13 c1=3.25e-13 c2=4.5e-13 en=1.05333e-09 in=1.56027e-11
