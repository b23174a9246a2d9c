.subckt tail vdd vss en iref amp0 amp1 amp2 tail pbias

* REFERENCE DIODE
* 32/1 um takes the 50 uA of iref, always on, so the gate line stays biased
* while en is low. L = 1 um halves the units' channel-length modulation
* against 0.5 um: a unit's V_SD runs from about 0.32 V at slow to 0.71 V at
* fast (operating point), and at 0.5 um that spread gave 7.5 % more current
* at fast than at slow, 5 % at 1 um. The drift at fast follows the current.
xdiode iref iref vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* ENABLE AND AMPLITUDE DECODE
* A unit conducts while its switch gate is low.
xinv enb en vdd vss sg13g2_inv_2
xnand0 on0b en amp0 vdd vss sg13g2_nand2_1
xnand1 on1b en amp1 vdd vss sg13g2_nand2_1
xnand2 on2b en amp2 vdd vss sg13g2_nand2_2

* FIXED UNITS
* 40/1 um is 1.25 diodes, 62.5 uA, so code 4 gives 0.5 mA: the edge of
* current limiting, where the tank swing follows the current and not the
* supply. The drift then stays under 40 ppm/C at every corner: at 0.45 mA
* the slow corner falls by 40.2 ppm/C, and each further 0.05 mA adds about
* 17 ppm/C at fast and 11 at slow. Same density as the diode.
xf0 d0 iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xf1 d1 iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xf2 d2 iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xf3 d3 iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xs0 tail enb d0 vdd sg13_lv_pmos w=9u l=0.13u ng=2    ; 69 to 107 mV at 62.5 uA, slow to fast
xs1 tail enb d1 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xs2 tail enb d2 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xs3 tail enb d3 vdd sg13_lv_pmos w=9u l=0.13u ng=2

* SWITCHED UNITS
* amp[2:0] adds 1, 2 and 4 units about the default, 62.5 uA a step.
xa0 e0 iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xt0 tail on0b e0 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xa1 e1 iref vdd vdd sg13_lv_pmos w=80u l=1u ng=16
xt1 tail on1b e1 vdd sg13_lv_pmos w=18u l=0.13u ng=4
xa2 e2 iref vdd vdd sg13_lv_pmos w=160u l=1u ng=32
xt2 tail on2b e2 vdd sg13_lv_pmos w=36u l=0.13u ng=8

* KEEPER
* Half a unit, 31 uA, on only while en is low. It holds the tail and the
* tank's common mode near their running level through the core, so at
* enable the tail's 0.5 mA does not first have to charge them from ground.
* It closes no loop of its own: a mirror of iref into the core's pairs,
* whose gain across the tank stays under one at 31 uA. With en low a 20 mV
* differential kick at codes 0,0, the highest tank resistance, decays at
* least sevenfold every 5 ns at typ, slow and fast, at 0 and 70 C.
xk kd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xks tail en kd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1

* CORE PMOS GATE BIAS
* A half unit (31 uA) and its switch feed one eighth of a core PMOS, so rep
* copies the tail node at the core's current density at code 4. The
* resistor sets pbias near 66 mV at typ (61 to 72 mV over the corners),
* which leaves a fixed unit 139 mV of V_SD over V_DS,sat at slow with the
* core PMOS still saturated. It stays on with en low, so the core gates are
* settled before enable.
xrep rd iref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xrs rep vss rd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xrp pbias pbias rep rep sg13_lv_pmos w=7u l=0.13u ng=4
xrb pbias vss vss rppd w=1u l=8u
.ends tail
