.subckt coarse_bank tp tn c0 c1 c2 c3 c4 c5 c6 pd vdd vss

* BIT DRIVERS
* idle_k is high while bit k is off, and on_k drives its switch gate.
xdrvidle0 idle0 c0 vdd vss sg13g2_inv_1
xdrvon0 on0 idle0 vdd vss sg13g2_inv_1
xdrvidle1 idle1 c1 vdd vss sg13g2_inv_1
xdrvon1 on1 idle1 vdd vss sg13g2_inv_1
xdrvidle2 idle2 c2 vdd vss sg13g2_inv_1
xdrvon2 on2 idle2 vdd vss sg13g2_inv_1
xdrvidle3 idle3 c3 vdd vss sg13g2_inv_1
xdrvon3 on3 idle3 vdd vss sg13g2_inv_1
xdrvidle4 idle4 c4 vdd vss sg13g2_inv_1
xdrvon4 on4 idle4 vdd vss sg13g2_inv_1
xdrvidle5 idle5 c5 vdd vss sg13g2_inv_1
xdrvon5 on5 idle5 vdd vss sg13g2_inv_1
xdrvidle6 idle6 c6 vdd vss sg13g2_inv_1
xdrvon6 on6 idle6 vdd vss sg13g2_inv_1

* PLATE RETURN
* off_k is the DC return of bit k's plates: rest while the bit is off, vss while it is on.
* The ground device grows with the bit, 0.15 um a unit, so every on plate sees the same
* common-mode path to vss. With one 0.74 um device a bit, the common-mode load at twice the
* carrier fell by 14 fF and 1 mS from code 63 to 64, and the running core's capacitance
* followed it, which cut that one step by 23 %. The rest device carries the charge that pumps
* a bit's plates up when it turns off, so it grows with the bit from bit 3 (16 plates per
* 0.74 um) and off_k does not sag under the pulses.
xrest0 off0 idle0 rest vss sg13_lv_nmos w=0.74u l=0.13u
xground0 off0 on0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
xrest1 off1 idle1 rest vss sg13_lv_nmos w=0.74u l=0.13u
xground1 off1 on1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
xrest2 off2 idle2 rest vss sg13_lv_nmos w=0.74u l=0.13u
xground2 off2 on2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
xrest3 off3 idle3 rest vss sg13_lv_nmos w=0.74u l=0.13u
xground3 off3 on3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
xrest4 off4 idle4 rest vss sg13_lv_nmos w=1.48u l=0.13u
xground4 off4 on4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
xrest5 off5 idle5 rest vss sg13_lv_nmos w=2.96u l=0.13u
xground5 off5 on5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
xrest6 off6 idle6 rest vss sg13_lv_nmos w=5.92u l=0.13u
xground6 off6 on6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=64

* SWITCHES
* Bit k is 2^k unit cells. Their plates are in parallel, so the switches and pass devices
* of a bit are one instance with m = 2^k and share one mismatch draw.
xswitch0 plp0 pln0 on0 off0 pass_bias vss coarse_switch m=1
xswitch1 plp1 pln1 on1 off1 pass_bias vss coarse_switch m=2
xswitch2 plp2 pln2 on2 off2 pass_bias vss coarse_switch m=4
xswitch3 plp3 pln3 on3 off3 pass_bias vss coarse_switch m=8
xswitch4 plp4 pln4 on4 off4 pass_bias vss coarse_switch m=16
xswitch5 plp5 pln5 on5 off5 pass_bias vss coarse_switch m=32
xswitch6 plp6 pln6 on6 off6 pass_bias vss coarse_switch m=64

* UNIT CAPACITORS
* 1.745 um square MIM gives 2.05 fF per step, differential.
* bit 0
xcp0_0 tp plp0 cap_cmim w=1.745u l=1.745u
xcn0_0 tn pln0 cap_cmim w=1.745u l=1.745u
* bit 1
xcp1_0 tp plp1 cap_cmim w=1.745u l=1.745u
xcp1_1 tp plp1 cap_cmim w=1.745u l=1.745u
xcn1_0 tn pln1 cap_cmim w=1.745u l=1.745u
xcn1_1 tn pln1 cap_cmim w=1.745u l=1.745u
* bit 2
xcp2_0 tp plp2 cap_cmim w=1.745u l=1.745u
xcp2_1 tp plp2 cap_cmim w=1.745u l=1.745u
xcp2_2 tp plp2 cap_cmim w=1.745u l=1.745u
xcp2_3 tp plp2 cap_cmim w=1.745u l=1.745u
xcn2_0 tn pln2 cap_cmim w=1.745u l=1.745u
xcn2_1 tn pln2 cap_cmim w=1.745u l=1.745u
xcn2_2 tn pln2 cap_cmim w=1.745u l=1.745u
xcn2_3 tn pln2 cap_cmim w=1.745u l=1.745u
* bit 3
xcp3_0 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_1 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_2 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_3 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_4 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_5 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_6 tp plp3 cap_cmim w=1.745u l=1.745u
xcp3_7 tp plp3 cap_cmim w=1.745u l=1.745u
xcn3_0 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_1 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_2 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_3 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_4 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_5 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_6 tn pln3 cap_cmim w=1.745u l=1.745u
xcn3_7 tn pln3 cap_cmim w=1.745u l=1.745u
* bit 4
xcp4_0 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_1 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_2 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_3 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_4 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_5 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_6 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_7 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_8 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_9 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_10 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_11 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_12 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_13 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_14 tp plp4 cap_cmim w=1.745u l=1.745u
xcp4_15 tp plp4 cap_cmim w=1.745u l=1.745u
xcn4_0 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_1 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_2 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_3 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_4 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_5 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_6 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_7 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_8 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_9 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_10 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_11 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_12 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_13 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_14 tn pln4 cap_cmim w=1.745u l=1.745u
xcn4_15 tn pln4 cap_cmim w=1.745u l=1.745u
* bit 5
xcp5_0 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_1 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_2 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_3 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_4 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_5 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_6 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_7 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_8 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_9 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_10 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_11 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_12 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_13 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_14 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_15 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_16 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_17 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_18 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_19 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_20 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_21 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_22 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_23 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_24 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_25 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_26 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_27 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_28 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_29 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_30 tp plp5 cap_cmim w=1.745u l=1.745u
xcp5_31 tp plp5 cap_cmim w=1.745u l=1.745u
xcn5_0 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_1 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_2 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_3 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_4 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_5 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_6 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_7 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_8 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_9 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_10 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_11 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_12 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_13 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_14 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_15 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_16 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_17 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_18 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_19 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_20 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_21 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_22 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_23 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_24 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_25 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_26 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_27 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_28 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_29 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_30 tn pln5 cap_cmim w=1.745u l=1.745u
xcn5_31 tn pln5 cap_cmim w=1.745u l=1.745u
* bit 6
xcp6_0 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_1 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_2 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_3 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_4 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_5 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_6 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_7 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_8 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_9 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_10 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_11 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_12 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_13 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_14 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_15 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_16 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_17 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_18 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_19 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_20 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_21 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_22 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_23 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_24 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_25 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_26 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_27 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_28 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_29 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_30 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_31 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_32 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_33 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_34 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_35 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_36 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_37 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_38 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_39 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_40 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_41 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_42 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_43 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_44 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_45 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_46 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_47 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_48 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_49 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_50 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_51 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_52 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_53 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_54 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_55 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_56 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_57 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_58 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_59 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_60 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_61 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_62 tp plp6 cap_cmim w=1.745u l=1.745u
xcp6_63 tp plp6 cap_cmim w=1.745u l=1.745u
xcn6_0 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_1 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_2 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_3 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_4 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_5 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_6 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_7 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_8 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_9 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_10 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_11 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_12 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_13 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_14 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_15 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_16 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_17 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_18 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_19 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_20 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_21 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_22 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_23 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_24 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_25 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_26 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_27 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_28 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_29 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_30 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_31 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_32 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_33 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_34 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_35 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_36 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_37 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_38 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_39 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_40 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_41 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_42 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_43 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_44 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_45 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_46 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_47 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_48 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_49 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_50 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_51 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_52 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_53 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_54 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_55 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_56 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_57 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_58 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_59 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_60 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_61 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_62 tn pln6 cap_cmim w=1.745u l=1.745u
xcn6_63 tn pln6 cap_cmim w=1.745u l=1.745u

* SLEEP
* One header feeds both ladders. With pd high the pass gates and the follower's gate fall
* to vss, so the follower and every ladder are off and rest sinks to vss.
xsleep ladders pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2    ; 6 uA of ladder current, under 3 mV lost

* PASS GATE BIAS
* Four equal rhigh segments hold the pass gates at 0.75 vdd.
xrg1 ladders pass_bias vss rhigh w=0.5u l=36u
xrg2 pass_bias pass1 vss rhigh w=0.5u l=36u
xrg3 pass1 pass2 vss rhigh w=0.5u l=36u
xrg4 pass2 vss vss rhigh w=0.5u l=36u

* REST LEVEL
* An off plate settles where its pass devices' forward current at the trough equals their
* reverse current, about the plate's amplitude above rest. rest comes from a follower of 200
* fingers, each a pass device, so a pass device carries a fixed share of its current at every
* corner, 4 to 20 nA. The whole bank then loads the tank by at most 0.31% of its conductance,
* and a plate above its level comes back at 0.6 to 1.7 mV/ns. The follower's gate sits 46 mV
* above the pass gates (top segment 29 um), so it runs at 10 uA for the same share. rest then
* recovers in about 15 ns after the swing has pumped every plate up, and the 50 kohm sink
* takes back the reverse current of every plate at once. The gate has its own ladder because
* the pass devices' channel charge kicks pass_bias by about 0.3 V when every bit turns off.
xrf1 ladders follow_bias vss rhigh w=0.5u l=29u
xrf2 follow_bias follow1 vss rhigh w=0.5u l=36u
xrf3 follow1 follow2 vss rhigh w=0.5u l=36u
xrf4 follow2 vss vss rhigh w=0.5u l=36u
xfollow vdd follow_bias rest vss sg13_lv_nmos w=30u l=0.13u ng=200
xrsink rest vss vss rhigh w=0.5u l=15.5u

* ESTIMATED WIRE LOADS
* tank rails along the bank, per side
cwtp tp vss 10f
cwtn tn vss 10f
.ends coarse_bank

.subckt coarse_switch plp pln on off pass_bias vss

* 0.7 um keeps Q above 20 at slow and the off state near 14% of on
xswitch plp on pln vss sg13_lv_nmos w=0.7u l=0.13u

* Minimum pass devices tie each plate to off. An off plate sees them in weak inversion, where
* they conduct both ways, so the plate returns to its level from above and below with almost
* no loss. Its peak stays under 1.3 V to the switch gate and its trough above 0.28 V.
xpassp off pass_bias plp vss sg13_lv_nmos w=0.15u l=0.13u
xpassn off pass_bias pln vss sg13_lv_nmos w=0.15u l=0.13u

* ESTIMATED WIRE LOADS
cwp plp vss 0.1f
cwn pln vss 0.1f
.ends coarse_switch
