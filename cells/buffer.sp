.subckt buffer in out en vdd vss

* The self-bias loop closes here. buffer_loop opens it between bias and feedback.
xstages in out en vdd vss bias bias buffer_stages
.ends buffer

.subckt buffer_stages in out en vdd vss bias feedback

* ENABLE
xenable_n enable_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p enable_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xheader rail enable_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; rail within 50 mV of vdd on the 1 mA edges of stage 2

* Holds out low while disabled, so the LO driver input never floats.
xhold out enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* INPUT COUPLING
* Top plate on bias, so the bottom-plate parasitic sits on the low-impedance tank node.
xcouple bias in cap_cmim w=10u l=10u  ; 152 fF, about 3 times the gate load of stage 1

* SELF-BIASED STAGE
xinput_n x bias vss vss sg13_lv_nmos w=4.5u l=0.13u  ; full swing at every corner from the tank swing at 0.5 mA (100 % of vdd at fast)
xinput_p x bias rail rail sg13_lv_pmos w=9u l=0.13u
xfeedback x feedback vss rppd w=0.5u l=59u  ; 30 kohm, loop crossover 160 to 380 MHz, far below the x pole

* OUTPUT STAGE
xoutput_n out x vss vss sg13_lv_nmos w=2u l=0.13u
xoutput_p out x rail rail sg13_lv_pmos w=4u l=0.13u

* ESTIMATED WIRE LOADS
cwire_in in vss 3f
cwire_bias bias vss 1f
cwire_x x vss 2f
cwire_out out vss 5f
.ends buffer_stages
