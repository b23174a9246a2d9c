.subckt fine_bank tp tn fine0 fine1 fine2 fine3 fine4 fine5 fine6 pd vdd vss

* DECODER AND ARRAY
xdecoder fine3 fine4 fine5 fine6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss fine_decoder
xarray bp bn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 fine0 fine1 fine2 vdd vss fine_array

* CAPACITIVE DIVIDER
* C_s and C_p set k = C_s/(C_s + C_b) near 0.58 with all units off. The drawn array puts
* about 60 fF of units and wiring on each bank node and its unit steps 16% less than the
* schematic's, so C_p is smaller than a schematic would need. C_s + C_b stays above ten
* times the raw full scale, and the unit gates peak at 1.35 V at the fast corner.
xsp tp bp cap_cmim w=12.96u l=12.96u       ; 254 fF
xsn tn bn cap_cmim w=12.96u l=12.96u
xpp bp vss cap_cmim w=9u l=9u      ; 123 fF
xpn bn vss cap_cmim w=9u l=9u

* BANK BIAS
* Ten equal rhigh segments, one up and nine down, give 0.9 vdd through 10 kohm per side. The
* bank node settles in about 5 ns and the divider costs about 1% of the tank Q.
xrup vdd bp vss rhigh w=0.5u l=3.65u
xrdp1 bp dp1 vss rhigh w=0.5u l=3.65u
xrdp2 dp1 dp2 vss rhigh w=0.5u l=3.65u
xrdp3 dp2 dp3 vss rhigh w=0.5u l=3.65u
xrdp4 dp3 dp4 vss rhigh w=0.5u l=3.65u
xrdp5 dp4 dp5 vss rhigh w=0.5u l=3.65u
xrdp6 dp5 dp6 vss rhigh w=0.5u l=3.65u
xrdp7 dp6 dp7 vss rhigh w=0.5u l=3.65u
xrdp8 dp7 dp8 vss rhigh w=0.5u l=3.65u
xrdp9 dp8 foot vss rhigh w=0.5u l=3.65u
xrun vdd bn vss rhigh w=0.5u l=3.65u
xrdn1 bn dn1 vss rhigh w=0.5u l=3.65u
xrdn2 dn1 dn2 vss rhigh w=0.5u l=3.65u
xrdn3 dn2 dn3 vss rhigh w=0.5u l=3.65u
xrdn4 dn3 dn4 vss rhigh w=0.5u l=3.65u
xrdn5 dn4 dn5 vss rhigh w=0.5u l=3.65u
xrdn6 dn5 dn6 vss rhigh w=0.5u l=3.65u
xrdn7 dn6 dn7 vss rhigh w=0.5u l=3.65u
xrdn8 dn7 dn8 vss rhigh w=0.5u l=3.65u
xrdn9 dn8 foot vss rhigh w=0.5u l=3.65u

* SLEEP
* The dividers share one foot, which pd opens, so the bank nodes rise to vdd in sleep. A
* foot and not a header, because a foot's drop moves the bank nodes a tenth as much.
xawake awake pd vdd vss sg13g2_inv_1
xsleep foot awake vss vss sg13_lv_nmos w=2u l=0.13u

* ESTIMATED WIRE LOADS
* tank taps to C_s, per side
cwtp tp vss 5f
cwtn tn vss 5f
.ends fine_bank
