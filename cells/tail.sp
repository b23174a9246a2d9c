.subckt tail vdd vss en iref amp0 amp1 amp2 tail pbias

* REFERENCE DIODE
* Half a unit, always on, so the gate line stays biased while en is low.
xdiode iref iref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* ENABLE AND AMPLITUDE DECODE
* A unit conducts while its switch gate is low.
xinv enb en vdd vss sg13g2_inv_2
xnand0 on0b en amp0 vdd vss sg13g2_nand2_1
xnand1 on1b en amp1 vdd vss sg13g2_nand2_1
xnand2 on2b en amp2 vdd vss sg13g2_nand2_2

* FIXED UNITS
* 18/0.5 um is 1.125 diodes, 56.25 uA, so code 4 gives 0.45 mA: the edge of
* current limiting, where the tank swing is set by the current and not by
* the supply. Same density as the diode, V_DS,sat near 0.19 V. The unit
* sits at a lower V_SD than the diode, which costs 5% of current at ss.
xf0 d0 iref vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4
xf1 d1 iref vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4
xf2 d2 iref vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4
xf3 d3 iref vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4
xs0 tail enb d0 vdd sg13_lv_pmos w=9u l=0.13u ng=2    ; 40 to 60 mV at 56 uA
xs1 tail enb d1 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xs2 tail enb d2 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xs3 tail enb d3 vdd sg13_lv_pmos w=9u l=0.13u ng=2

* SWITCHED UNITS
xa0 e0 iref vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4
xt0 tail on0b e0 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xa1 e1 iref vdd vdd sg13_lv_pmos w=36u l=0.5u ng=8
xt1 tail on1b e1 vdd sg13_lv_pmos w=18u l=0.13u ng=4
xa2 e2 iref vdd vdd sg13_lv_pmos w=72u l=0.5u ng=16
xt2 tail on2b e2 vdd sg13_lv_pmos w=36u l=0.13u ng=8

* KEEPER
* Half a unit, 28 uA, on only while en is low. It holds the tail and the
* tank's common mode near their running level through the core, so at
* enable the smaller tail does not first have to charge them from ground.
* It closes no loop: a mirror of iref into the core's pairs, which at 28 uA
* give a small-signal gain far under one across the tank.
xk kd iref vdd vdd sg13_lv_pmos w=9u l=0.5u ng=2
xks tail en kd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1

* CORE PMOS GATE BIAS
* A half unit (28 uA) and its switch feed one eighth of a core PMOS, so rep
* copies the tail node at the core's current density at code 4. The resistor sets pbias
* near 0.11 V, which leaves the tail 50 mV over V_DS,sat at ss, 1.08 V and
* 0 C, with the core PMOS still saturated. It stays on with en low, so the
* core gates are settled before enable.
xrep rd iref vdd vdd sg13_lv_pmos w=9u l=0.5u ng=2
xrs rep vss rd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xrp pbias pbias rep rep sg13_lv_pmos w=7u l=0.13u ng=4
xrb pbias vss vss rppd w=1u l=8u
.ends tail
