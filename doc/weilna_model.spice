* Weilna model cards, two for each sign-off corner: weilna_CORNER with lp low (full power)
* and weilna_CORNER_lp with lp high (half power)
* written by scripts/datasheet_tables.py (make plots) from the model bench of
* signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup)
.model weilna_tt weilna_model r_in=41.0894 l_in=9.133e-09 c_in=4.74346e-13 gm=0.0105098 a3=8.59162 r_tank=1106.91 l_tank=9.04036e-09 c_tank=9.3706e-14 c1=3.25e-13 c2=4.5e-13 en=8.65366e-10 in=1.2496e-11
.model weilna_tt_lp weilna_model r_in=41.0199 l_in=8.63126e-09 c_in=4.67598e-13 gm=0.00550783 a3=31.9093 r_tank=1230.08 l_tank=8.96116e-09 c_tank=9.69223e-14 c1=3.25e-13 c2=4.5e-13 en=1.16297e-09 in=1.86993e-11
.model weilna_ss_cold weilna_model r_in=42.8234 l_in=8.649e-09 c_in=5.05511e-13 gm=0.0126478 a3=8.25219 r_tank=1224.35 l_tank=9.62481e-09 c_tank=9.17949e-14 c1=3.25e-13 c2=4.5e-13 en=7.10184e-10 in=9.95099e-12
.model weilna_ss_cold_lp weilna_model r_in=41.2297 l_in=8.5453e-09 c_in=4.82864e-13 gm=0.00662175 a3=39.0325 r_tank=1347 l_tank=9.53724e-09 c_tank=9.59468e-14 c1=3.25e-13 c2=4.5e-13 en=9.08045e-10 in=1.43719e-11
.model weilna_ss_hot weilna_model r_in=42.7912 l_in=8.51578e-09 c_in=4.94579e-13 gm=0.00925478 a3=11.7239 r_tank=1278.2 l_tank=9.59238e-09 c_tank=9.43117e-14 c1=3.25e-13 c2=4.5e-13 en=1.03687e-09 in=1.55284e-11
.model weilna_ss_hot_lp weilna_model r_in=41.4322 l_in=8.48283e-09 c_in=4.58649e-13 gm=0.00428234 a3=39.9216 r_tank=1378.83 l_tank=9.49323e-09 c_tank=9.9833e-14 c1=3.25e-13 c2=4.5e-13 en=1.47109e-09 in=2.44265e-11
.model weilna_ff_cold weilna_model r_in=37.3725 l_in=1.0752e-08 c_in=4.09942e-13 gm=0.0115117 a3=2.4118 r_tank=800.479 l_tank=7.69834e-09 c_tank=1.44176e-13 c1=3.25e-13 c2=4.5e-13 en=6.88102e-10 in=9.38932e-12
.model weilna_ff_cold_lp weilna_model r_in=38.1644 l_in=9.91798e-09 c_in=4.23822e-13 gm=0.00692538 a3=14.2225 r_tank=914.356 l_tank=7.58655e-09 c_tank=1.47703e-13 c1=3.25e-13 c2=4.5e-13 en=8.60676e-10 in=1.31543e-11
.model weilna_ff_hot weilna_model r_in=37.8136 l_in=1.02111e-08 c_in=4.18575e-13 gm=0.00852853 a3=4.76118 r_tank=861.566 l_tank=7.65252e-09 c_tank=1.45808e-13 c1=3.25e-13 c2=4.5e-13 en=1.00805e-09 in=1.50006e-11
.model weilna_ff_hot_lp weilna_model r_in=39.7293 l_in=9.15224e-09 c_in=4.29126e-13 gm=0.00415273 a3=21.3545 r_tank=985.812 l_tank=7.53846e-09 c_tank=1.50941e-13 c1=3.25e-13 c2=4.5e-13 en=1.50712e-09 in=2.48527e-11
.model weilna_ss_cold_rlow weilna_model r_in=39.8088 l_in=1.03548e-08 c_in=4.17418e-13 gm=0.0114194 a3=3.68046 r_tank=956.488 l_tank=7.60446e-09 c_tank=1.5616e-13 c1=3.25e-13 c2=4.5e-13 en=7.18263e-10 in=9.99808e-12
.model weilna_ss_cold_rlow_lp weilna_model r_in=39.726 l_in=9.53757e-09 c_in=4.30061e-13 gm=0.00657703 a3=29.2717 r_tank=1054.98 l_tank=7.5369e-09 c_tank=1.59822e-13 c1=3.25e-13 c2=4.5e-13 en=9.20362e-10 in=1.43783e-11
.model weilna_ff_hot_lowv weilna_model r_in=37.9662 l_in=1.01327e-08 c_in=4.22449e-13 gm=0.00850612 a3=4.4868 r_tank=858.352 l_tank=7.66527e-09 c_tank=1.46618e-13 c1=3.25e-13 c2=4.5e-13 en=1.01493e-09 in=1.51925e-11
.model weilna_ff_hot_lowv_lp weilna_model r_in=39.7565 l_in=9.09692e-09 c_in=4.31539e-13 gm=0.0041159 a3=21.6482 r_tank=984.03 l_tank=7.54791e-09 c_tank=1.51893e-13 c1=3.25e-13 c2=4.5e-13 en=1.51993e-09 in=2.51717e-11
.model weilna_ff_rhigh weilna_model r_in=41.1598 l_in=8.58267e-09 c_in=5.11638e-13 gm=0.0109723 a3=6.87413 r_tank=1088.94 l_tank=9.92793e-09 c_tank=7.26323e-14 c1=3.25e-13 c2=4.5e-13 en=8.45286e-10 in=1.21959e-11
.model weilna_ff_rhigh_lp weilna_model r_in=40.9747 l_in=8.42299e-09 c_in=4.85132e-13 gm=0.00554096 a3=24.7582 r_tank=1244.17 l_tank=9.81748e-09 c_tank=7.62335e-14 c1=3.25e-13 c2=4.5e-13 en=1.13116e-09 in=1.82118e-11
.model weilna_ss_hot_rlow weilna_model r_in=40.6451 l_in=9.85142e-09 c_in=4.25366e-13 gm=0.00874639 a3=6.40796 r_tank=1007.77 l_tank=7.58948e-09 c_tank=1.5826e-13 c1=3.25e-13 c2=4.5e-13 en=1.05367e-09 in=1.56101e-11
.model weilna_ss_hot_rlow_lp weilna_model r_in=40.8885 l_in=8.94732e-09 c_in=4.32254e-13 gm=0.00451487 a3=33.1784 r_tank=1094.5 l_tank=7.53708e-09 c_tank=1.62118e-13 c1=3.25e-13 c2=4.5e-13 en=1.50058e-09 in=2.44598e-11
