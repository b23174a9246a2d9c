.subckt core tp tn tail vdd vss pbias

* NMOS PAIR
* L = 0.18 um sits past the halo's threshold peak, which saves about 45 mV
* of V_GS at ss against 0.13 um for the same gm. 52 um gives
* (gm_n + gm_p)/2 of 3.2 mS or more at 0.5 mA and 70 C at every corner
* (operating point), and start-up from en stays under 12 ns.
xn1 tp tn vss vss sg13_lv_nmos w=52u l=0.18u ng=26
xn2 tn tp vss vss sg13_lv_nmos w=52u l=0.18u ng=26

* PMOS PAIR
* The gates are coupled from the opposite side and biased from pbias, so
* V_GS,p is not in the DC stack. Wells on tail.
xp1 tp gp1 tail tail sg13_lv_pmos w=56u l=0.13u ng=32
xp2 tn gp2 tail tail sg13_lv_pmos w=56u l=0.13u ng=32

* GATE COUPLING AND BIAS
xc1 gp1 tn cap_cmim w=19u l=19u    ; about 5 C_gs,p, 0.85 of the swing reaches the gate
xc2 gp2 tp cap_cmim w=19u l=19u
xr1 gp1 pbias vss rppd w=0.5u l=44u    ; over 20 kohm at the bcs corner
xr2 gp2 pbias vss rppd w=0.5u l=44u

* ESTIMATED WIRE LOADS
* Estimates until layout, not devices.
cwp tp vss 4f
cwn tn vss 4f
cwt tail vss 3f
.ends core
