Circuit notes
=============

Each block is one hand-written SPICE subcircuit in cells/, with the reasons
for its sizes beside the devices. Only the fine array is drawn so far.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - inductor
     - lumped 6 nH differential with 9.05 ohm series loss (Q = 10 at
       2.4 GHz, metal tc1 3.9e-3) and 20 fF winding capacitance. It is not
       part of the IP. Every testbench places it on the tank pins tp and tn
       (benches/osc_pins.sp).
   * - core
     - NMOS pair 52/0.18 um, DC cross-coupled. PMOS pair 56/0.13 um with
       gates AC-coupled from the opposite side through 0.54 pF MIMs and
       biased from pbias through 22 kohm rppd.
   * - tail
     - PMOS mirror of 62.5 uA units at L = 1 um (4 fixed, 1, 2 and 4
       switched) from a 50 uA diode, a series PMOS switch per unit, a
       half-unit keeper that feeds the tail only in standby, a half-unit
       replica that sets pbias, the mode logic (pd over en), the iref
       switch with the gate line's pull-up, and a MIM of 23 fF a unit from
       each group's switch-gate complement onto the gate line that cancels
       most of the enable kick
   * - coarse_bank
     - 7-bit binary bank of 1.745 um MIM units per side with a 0.7 um NMOS
       switch between the bottom plates (2.05 fF per step), and a rest
       follower that gives every off plate its DC level
   * - fine_array
     - 127 separate 0.2/0.2 um NMOS units per side: 15 segments of 8 and
       binary groups of 4, 2 and 1, each group on its own driver inverter.
       Drawn by layout/fine_array.py (doc/fine_array.rst), and every bench
       simulates its extracted netlist.
   * - fine_decoder
     - rtl/fine_decoder.sv synthesised by Yosys to 21 sg13g2 cells, written
       as SPICE of the kit's cells in the kit's port order by
       tools/spice_netlist.py (build/fine_decoder.sp)
   * - fine_bank
     - decoder and array behind a 254 fF series MIM and a 123 fF shunt MIM
       per side, and an rhigh divider that biases the bank node at 0.9 vdd
       through 10 kohm
   * - buffer
     - 152 fF MIM coupling, a 4.5/9 um inverter self-biased through
       30 kohm rppd, a 2/4 um inverter, on one PMOS header switched by en
   * - haltank
     - the IP's top level, with the tank pins tp and tn and a 13.8 um MIM
       across the tank that sets the all-off capacitance
   * - code_search
     - rtl/code_search.sv, the counter-based search that sets both codes
       against a 2 MHz reference, routed with the fine decoder as
       haltank_logic by ``make flow`` (doc/code_search.rst). It sits beside
       the IP.

The inductor moved out of the top cell onto the tank pins as the same
circuit. ``signoff sim signoff/haltank.toml lo --corner typ`` (extracted)
gave the same tank waveform before and after the move to 0.13 nV, with
2.422574555 GHz, 1.1668 mW and 103.39 % of vdd at the driver input both
times.

pd overrides en inside the IP. While pd is high a series switch opens the
iref pin and the tail mirror's gate line is pulled to vdd, so the reference
diode, the tail units, the keeper and the pbias replica carry no current.
The fine bank's rhigh dividers, the coarse bank's pass-gate ladder, its rest
follower and the follower's ladder are switched off, and the buffers stay
off whatever en does. Every code and amp pin may sit at either level in
sleep.

Headroom and standby current
----------------------------

The lo bench prints the figures that guard the headroom and the device
limits. The figures below are from the whole ``signoff run
signoff/haltank.toml`` of the README's results table (extracted).

- At the operating point the fixed tail unit keeps 319 mV of V_SD over its
  V_DS,sat at typ and 139 mV at slow.
- The fine units' gates peak at 1.22 V at typ and 1.31 V at fast.
- In standby (pd and en low) the IP draws 148.4 uA at typ, 133.6 uA at slow
  and 175.1 uA at fast (standby_ua), against 148.6, 133.8 and 175.4 uA
  before the sleep switches.
- The iref pin sits at 0.629 V at typ, 0.436 V at slow and 0.831 V at fast
  with 50 uA sunk (iref_pin_v).

The standby current is the reference branch, the PMOS gate replica, the
keeper that feeds the tail half a unit (about 31 uA), the bias dividers and
the coarse bank's rest follower. Before the keeper and the smaller replica
it was 136.2, 120.5 and 163.7 uA. The bound of 192 uA at fast
(doc/design_review.rst, case M3) is now the standby_current row, at every
corner.

The keeper runs the core's pairs at about 15 uA each while en is low, so the
LO must not start by itself. We ran the start-up bench's deck directly in
ngspice at codes 0,0 (the highest tank resistance), with en held low and a
20 mV differential kick, at typ, slow and fast, each at 0 and 70 C. The runs
were not kept. In every case the kick decayed from 26 mV at 5 ns to under
4 mV at 10 ns and under 0.1 mV at 20 ns. These runs were made before the
sleep switches and were not repeated. The keeper and its mirror are
unchanged, and its switch now follows run rather than en, which is the same
net whenever pd is low.

Coarse plate bias
-----------------

Each coarse plate returns through a minimum pass device (0.15/0.13 um, gate
at 0.75 vdd) to its bit's off_k, which the bit's drivers switch to vss while
the bit is on and to a rest rail while it is off. An on plate sits at 0 V
with its switch gate at vdd.

The ground device that pulls off_k to vss grows with the bit, 0.15 um a
unit. Every on plate then has the same common-mode path, and the bank's
common-mode load at twice the carrier steps evenly with the code
(benches/coarse_common.sp). With one 0.74 um device a bit, that load fell by
14 fF and 1 mS from 63 to 64. The voltage-limited core turned the change
into 0.72 fF of its own capacitance, and the running step from 63 to 64 came
out 23 % short (doc/failures.rst).

An off plate sees its pass device in weak inversion, where it conducts both
ways. The plate's trough therefore clamps near rest, and its mean settles
about 0.67 of the tank's amplitude above it, from above and from below. rest
comes from an NMOS follower of 200 fingers, each a pass device, at about
10 uA, with its gate on its own ladder 46 mV above the pass gates. Each pass
device then carries a fixed share of the follower's current, 4 to 20 nA at
the corners and crossings tried. doc/failures.rst gives the earlier bias,
whose plates the swing pumped up until they floated, and the attempts on the
way.

benches/plate_bias.sp drives the bank alone, all off, with sinusoids at the
tank's level at each corner (cover_off at 0 C), and starts every plate at
1.2 V and then at 0.3 V. It has no row. Each line is one ``signoff sim
signoff/haltank.toml plate_bias --corner C --at temp=0``, with the tank set
by ``--at common=... --at swing=... --at freq=...`` at slow and fast and
``--at run_stop=1000n`` at slow.

.. list-table::
   :header-rows: 1

   * - Corner
     - rest
     - Plate level, high / low start
     - Within 10 mV, high / low start
     - Peak over switch gate
     - Lowest trough
     - Bank conductance
     - Bias current
   * - typ, 600 ns
     - 0.505 V
     - 0.7947 / 0.7947 V
     - 358 / 34 ns
     - 1.162 V
     - 0.431 V
     - 1.96 uS
     - 14.4 uA
   * - slow, 1000 ns
     - 0.357 V
     - 0.6625 / 0.6622 V
     - 816 / 50 ns
     - 1.042 V
     - 0.287 V
     - 1.36 uS
     - 8.9 uA
   * - fast, 600 ns
     - 0.648 V
     - 0.9120 / 0.9120 V
     - 163 / 26 ns
     - 1.254 V
     - 0.573 V
     - 3.42 uS
     - 23.3 uA

The typ line was run again on the bank with its ground devices grown with
the bit, and gave the same figures to the last digit shown. The slow and
fast lines were not run again, because the change touches only the on bits'
path to vss and the junction on off_k.

The bank's conductance, off switches included, stays under 0.35 % of the
tank's 1.1 mS. A plate above its level comes back at 0.65 (slow) to
1.7 mV/ns (fast). In ngspice runs of the bank on plate_bias's tank at typ,
0 C, the plates of the bits that turned off came within 10 mV of their level
about 40 ns after a code step from 63 to 64 and about 45 ns after one from
127 to 0. The IP draws about 24 uA more with en low at fast, almost all of
it this bias. span reads the bank at its operating point, where an off plate
sits at rest, so coarse_off_ff at typ rose from 51.73 to 53.62 fF and the
coarse step fell by 0.7 % to 2.037 fF (fine_span 2.59 at typ, 2.30 at
slow).

The oscillator benches start every off plate at rest plus 0.67 of the tank's
amplitude from the settling run. cover_off prints the highest off plate as
plate_peak_v, which the project's own row coarse_plate_rating holds to 1.5 V
at every corner.

Temperature drift
-----------------

Two benches split the tank capacitance by block at 0 and 70 C, and neither
has a row. drift_parts drives each block alone with a differential .ac
source at its DC operating point, at the core's own common-mode level.
drift_running runs the whole oscillator at 64,64 with a 0 V ammeter in each
block's tank pins, and takes each block's capacitance from the fundamental
of its current over the fundamental of the tank voltage. The shares add up
to the inductor's, so the second bench also gives the inductor's pull as the
remainder.

.. list-table::
   :header-rows: 1

   * - Block
     - Operating point, 0 / 70 C
     - Running, 0 / 70 C
     - Running, ppm/C of f
   * - core and tail
     - 152.1 / 149.5 fF
     - 151.5 / 148.5 fF
     - +31.5
   * - coarse bank at 64
     - 184.0 / 184.0 fF
     - 183.6 / 183.7 fF
     - -0.9
   * - fine bank at 64
     - 58.2 / 58.2 fF
     - 58.2 / 58.2 fF
     - +0.3
   * - buffers with LO driver copies
     - 15.9 / 16.6 fF
     - 15.5 / 16.0 fF
     - -5.1
   * - padding MIM
     - 287.8 / 287.9 fF
     - 287.9 / 287.9 fF
     - -0.8
   * - inductor winding
     - 20.0 / 20.0 fF
     - in the inductor's share
     -
   * - inductor loss
     -
     -
     - -39.6

The figures come from ``signoff sim signoff/haltank.toml drift_parts
--corner typ`` and ``... drift_running --corner typ`` with the extracted fine
array, at amplitude code 4 (0.5 mA). drift_running keeps its own start, the
first cut's 0.2 V offset read over 3 to 9 ns, and compares two runs that
start alike. Its running oscillator moved from 2.417467 to 2.415016 GHz,
-14.5 ppm/C, while the drift row, from the settled start, reads +0.2 ppm/C
at typ. Its shares are therefore good for their sizes and signs more than
for their sum. At the operating point the core loses 2.7 fF from 0 to 70 C
and in the running oscillator 3.1 fF. The banks and the padding move by less
than 0.1 fF.

The drift comes from two opposite pulls. The inductor's series loss grows
with temperature and pulls the frequency down by about 40 ppm/C at every
corner. The core's running capacitance falls as the swing shrinks with that
same loss, and pushes the frequency up, by more the deeper the core runs
into its voltage limit.

The first design ran 0.8 mA at code 4, deep in that limit. At typ, 0 C, each
tank node ran from about 20 mV up to 0.77 V, past the tail node at 0.71 V,
so the PMOS pair spent every peak in triode, where its gate-drain
capacitance is large and reaches the opposite tank node through the gate
coupling. The running core then lost 11.9 fF from 0 to 70 C (+122 ppm/C of
f), and the drift row read 84.7, 48.8 and 111.4 ppm/C at typ, slow and fast.
With 100 uA units, drift_running at typ gave +11.9, +77.9 and +119.9 ppm/C
at codes 1, 4 and 7 (0.5, 0.8 and 1.1 mA).

Code 4 now gives 0.5 mA, the edge of current limiting, where the swing
follows the current and not the supply. The drift rises with the tail
current at both ends of the corner range, by about 200 ppm/C per mA at slow
and 340 at fast (doc/failures.rst, Operating point), so no current brings
both to zero. At 0.5 mA they meet at about equal and opposite figures:
-29.6 ppm/C at slow, +0.2 at typ and +32.3 at fast. The tail units run at
L = 1 um, where a unit's current moves by 5 % between the slow and fast
supplies instead of 7.5 % at 0.5 um, which took 5 ppm/C off the gap between
the two corners. At slow the frequency falls with temperature, near the
inductor's own pull, and at fast it still rises.

The row reads the settling window. Read over 24 to 29 ns the same runs give
about 6 ppm/C less at every corner, still within 40 ppm/C
(doc/verification.rst, Frequency settling).
