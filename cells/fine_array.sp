.subckt fine_array bp bn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 vdd vss

* GROUP DRIVERS
* A high control puts the group's row at vss and its units in inversion. Both sides share
* one row, so the differential current of a group cancels in its driver.
xd_t0 row_t0 t0 vdd vss sg13g2_inv_1
xd_t1 row_t1 t1 vdd vss sg13g2_inv_1
xd_t2 row_t2 t2 vdd vss sg13g2_inv_1
xd_t3 row_t3 t3 vdd vss sg13g2_inv_1
xd_t4 row_t4 t4 vdd vss sg13g2_inv_1
xd_t5 row_t5 t5 vdd vss sg13g2_inv_1
xd_t6 row_t6 t6 vdd vss sg13g2_inv_1
xd_t7 row_t7 t7 vdd vss sg13g2_inv_1
xd_t8 row_t8 t8 vdd vss sg13g2_inv_1
xd_t9 row_t9 t9 vdd vss sg13g2_inv_1
xd_t10 row_t10 t10 vdd vss sg13g2_inv_1
xd_t11 row_t11 t11 vdd vss sg13g2_inv_1
xd_t12 row_t12 t12 vdd vss sg13g2_inv_1
xd_t13 row_t13 t13 vdd vss sg13g2_inv_1
xd_t14 row_t14 t14 vdd vss sg13g2_inv_1
xd_b2 row_b2 b2 vdd vss sg13g2_inv_1
xd_b1 row_b1 b1 vdd vss sg13g2_inv_1
xd_b0 row_b0 b0 vdd vss sg13g2_inv_1

* UNIT DEVICES
* 0.2/0.2 um moves about 0.32 fF between states at the bank bias. Every unit is its own
* instance so that each takes its own mismatch draw.

* side p
xp_t0_0 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_1 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_2 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_3 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_4 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_5 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_6 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t0_7 row_t0 bp row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_0 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_1 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_2 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_3 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_4 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_5 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_6 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t1_7 row_t1 bp row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_0 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_1 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_2 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_3 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_4 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_5 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_6 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t2_7 row_t2 bp row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_0 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_1 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_2 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_3 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_4 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_5 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_6 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t3_7 row_t3 bp row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_0 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_1 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_2 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_3 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_4 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_5 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_6 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t4_7 row_t4 bp row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_0 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_1 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_2 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_3 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_4 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_5 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_6 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t5_7 row_t5 bp row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_0 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_1 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_2 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_3 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_4 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_5 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_6 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t6_7 row_t6 bp row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_0 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_1 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_2 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_3 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_4 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_5 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_6 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t7_7 row_t7 bp row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_0 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_1 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_2 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_3 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_4 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_5 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_6 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t8_7 row_t8 bp row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_0 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_1 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_2 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_3 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_4 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_5 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_6 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t9_7 row_t9 bp row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_0 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_1 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_2 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_3 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_4 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_5 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_6 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t10_7 row_t10 bp row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_0 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_1 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_2 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_3 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_4 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_5 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_6 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t11_7 row_t11 bp row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_0 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_1 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_2 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_3 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_4 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_5 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_6 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t12_7 row_t12 bp row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_0 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_1 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_2 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_3 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_4 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_5 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_6 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t13_7 row_t13 bp row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_0 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_1 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_2 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_3 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_4 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_5 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_6 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_t14_7 row_t14 bp row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b2_0 row_b2 bp row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b2_1 row_b2 bp row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b2_2 row_b2 bp row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b2_3 row_b2 bp row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b1_0 row_b1 bp row_b1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b1_1 row_b1 bp row_b1 vss sg13_lv_nmos w=0.2u l=0.2u
xp_b0_0 row_b0 bp row_b0 vss sg13_lv_nmos w=0.2u l=0.2u

* side n
xn_t0_0 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_1 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_2 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_3 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_4 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_5 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_6 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t0_7 row_t0 bn row_t0 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_0 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_1 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_2 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_3 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_4 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_5 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_6 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t1_7 row_t1 bn row_t1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_0 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_1 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_2 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_3 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_4 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_5 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_6 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t2_7 row_t2 bn row_t2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_0 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_1 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_2 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_3 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_4 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_5 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_6 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t3_7 row_t3 bn row_t3 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_0 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_1 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_2 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_3 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_4 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_5 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_6 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t4_7 row_t4 bn row_t4 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_0 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_1 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_2 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_3 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_4 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_5 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_6 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t5_7 row_t5 bn row_t5 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_0 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_1 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_2 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_3 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_4 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_5 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_6 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t6_7 row_t6 bn row_t6 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_0 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_1 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_2 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_3 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_4 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_5 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_6 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t7_7 row_t7 bn row_t7 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_0 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_1 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_2 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_3 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_4 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_5 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_6 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t8_7 row_t8 bn row_t8 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_0 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_1 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_2 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_3 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_4 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_5 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_6 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t9_7 row_t9 bn row_t9 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_0 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_1 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_2 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_3 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_4 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_5 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_6 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t10_7 row_t10 bn row_t10 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_0 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_1 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_2 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_3 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_4 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_5 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_6 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t11_7 row_t11 bn row_t11 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_0 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_1 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_2 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_3 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_4 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_5 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_6 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t12_7 row_t12 bn row_t12 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_0 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_1 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_2 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_3 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_4 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_5 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_6 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t13_7 row_t13 bn row_t13 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_0 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_1 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_2 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_3 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_4 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_5 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_6 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_t14_7 row_t14 bn row_t14 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b2_0 row_b2 bn row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b2_1 row_b2 bn row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b2_2 row_b2 bn row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b2_3 row_b2 bn row_b2 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b1_0 row_b1 bn row_b1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b1_1 row_b1 bn row_b1 vss sg13_lv_nmos w=0.2u l=0.2u
xn_b0_0 row_b0 bn row_b0 vss sg13_lv_nmos w=0.2u l=0.2u

.ends fine_array
