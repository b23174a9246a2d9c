.subckt tail vdd vss pd en iref amp0 amp1 amp2 tail pbias run

* MODES
* pd overrides en: run is high only with en high and pd low, and it also enables the buffers.
xawake awake pd vdd vss sg13g2_inv_1
xenable enb en awake vdd vss sg13g2_nand2_2
xrun run enb vdd vss sg13g2_inv_1
xnand0 on0b run amp0 vdd vss sg13g2_nand2_1
xnand1 on1b run amp1 vdd vss sg13g2_nand2_1
xnand2 on2b run amp2 vdd vss sg13g2_nand2_2

* REFERENCE SWITCH
* In sleep the iref pin is opened and the gate line pulled to vdd, so every mirror branch
* (units, keeper, replica) is off with the reference stopped. A transmission gate, because
* the gate line sits near mid-supply, where either device alone is weak at slow.
xref_n gate awake iref vss sg13_lv_nmos w=10u l=0.13u ng=2
xref_p gate pd iref vdd sg13_lv_pmos w=10u l=0.13u ng=2
xpullup gate awake vdd vdd sg13_lv_pmos w=1u l=0.13u

* REFERENCE DIODE
* 32/1 um takes the 50 uA of iref. L = 1 um halves the units' channel-length modulation
* against 0.5 um, so their current moves less with V_SD between the corners.
xdiode gate gate vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* FIXED UNITS
* 40/1 um is 1.25 diodes, 62.5 uA, so code 4 gives 0.5 mA: the edge of current limiting,
* where the tank swing follows the current and not the supply, and where the drift at
* slow and fast comes out equal and opposite. Same density as the diode.
xf0 d0 gate vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xf1 d1 gate vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xf2 d2 gate vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xf3 d3 gate vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xs0 tail enb d0 vdd sg13_lv_pmos w=9u l=0.13u ng=2    ; 69 to 107 mV at 62.5 uA, slow to fast
xs1 tail enb d1 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xs2 tail enb d2 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xs3 tail enb d3 vdd sg13_lv_pmos w=9u l=0.13u ng=2

* SWITCHED UNITS
* amp[2:0] adds 1, 2 and 4 units about the default, 62.5 uA a step.
xa0 e0 gate vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xt0 tail on0b e0 vdd sg13_lv_pmos w=9u l=0.13u ng=2
xa1 e1 gate vdd vdd sg13_lv_pmos w=80u l=1u ng=16
xt1 tail on1b e1 vdd sg13_lv_pmos w=18u l=0.13u ng=4
xa2 e2 gate vdd vdd sg13_lv_pmos w=160u l=1u ng=32
xt2 tail on2b e2 vdd sg13_lv_pmos w=36u l=0.13u ng=8

* KEEPER
* Half a unit, 31 uA, on only in standby. It holds the tail and the tank's common mode near
* their running level through the core, so at enable the tail's 0.5 mA does not first have
* to charge them from ground. Its gain across the tank stays under one, so the LO does not
* start while en is low.
xk kd gate vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xks tail run kd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1

* KICK CANCELLATION
* A unit whose switch closes at enable pulls its drain down from vdd and takes charge off the
* gate line. Each group's switch gate has a complement, driven from the same net, that lifts
* the gate line through a MIM as the switch closes. 23 fF a unit cancels the charge within
* about 7 mV from 2 ns after enable at every corner, and draws nothing in standby. Bottom
* plates on the drivers, so the gate line carries no plate parasitic.
xkick_f kick_f enb vdd vss sg13g2_inv_2
xkick0 kick0 on0b vdd vss sg13g2_inv_1
xkick1 kick1 on1b vdd vss sg13g2_inv_1
xkick2 kick2 on2b vdd vss sg13g2_inv_2
xcancel_f gate kick_f cap_cmim w=7.78u l=7.78u    ; 92 fF, four units
xcancel0 gate kick0 cap_cmim w=3.86u l=3.86u      ; 23 fF
xcancel1 gate kick1 cap_cmim w=5.48u l=5.48u      ; 46 fF
xcancel2 gate kick2 cap_cmim w=7.78u l=7.78u      ; 92 fF

* CORE PMOS GATE BIAS
* A half unit (31 uA) and its switch feed one eighth of a core PMOS, so rep copies the tail
* node at the core's current density at code 4. The resistor sets pbias near 66 mV at typ,
* which keeps a fixed unit's V_SD 139 mV over V_DS,sat at slow with the core PMOS still
* saturated. It stays on in standby, so the core gates are settled before enable.
xrep rd gate vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xrs rep vss rd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xrp pbias pbias rep rep sg13_lv_pmos w=7u l=0.13u ng=4
xrb pbias vss vss rppd w=1u l=8u
.ends tail
