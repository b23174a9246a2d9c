Verification
============

The IP is signed off by ``signoff run`` on two configurations.
signoff/haltank.toml is of kind models and includes
signoff/haltank.limits.toml, a copy of the locked limits that is never
edited here. Its leaf cells are listed in [library], and the parents
(fine_bank, haltank) are included by the decks. fine_array has its layout
key there, so every bench simulates the extracted array.
signoff/fine_array.toml, of kind analog, judges the drawn array alone
(doc/fine_array.rst).

Every oscillator bench places cells/inductor.sp beside the IP on its tank
pins (benches/osc_pins.sp), so the tank nodes are tp and tn at the bench's
top level.

Rows of the project's own
-------------------------

Beside the specification's rows, signoff/haltank.toml judges these:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row
     - Bench
     - What it holds
   * - coarse_plate_rating
     - cover_off
     - the highest off coarse plate at most 1.5 V over its switch gate, the
       lv devices' rating
   * - model_all_on, model_all_off, model_track_step, model_coarse_step
     - model_sweep
     - the model that the code search takes its constants from (doc/model.rst)
   * - sleep_current
     - sleep
     - supply current at most 1 uA at every corner with pd high
   * - wake_time
     - wake
     - pd falling to every bias node settled, at most 1 us at every corner
   * - standby_current
     - lo
     - current with pd low and en low, at most 192 uA at every corner

benches/sleep.sp starts the IP running with en high, raises pd at 1 ns and
steps the reference source to zero, keeping its 1 Mohm. The supply current
is read over the last 200 ns of a 2 us transient, because an operating
point taken in sleep can fall back to a transient one and leave nodes where
no run would put them. It runs twice at each corner, with every code and amp
pin low and with all of them high, and also prints the current out of the
iref pin.

benches/wake.sp starts in sleep at 64,64 with the reference stopped, then
lowers pd with en low and steps the reference back to 50 uA. It reads the
time until every bias node (the mirror's gate line, pbias, tail, the tank's
common mode, the core's PMOS gates, the bank nodes, rest, the pass-gate and
follower ladders and the off coarse plates of bits 0 to 5) is within 5 mV of
its standby value, taken over the last 100 ns before en rises 1.5 us later,
and a node still moving by more than 5 mV over those 100 ns fails the run.
The step is held to 1 ns and the truncation error sets it once the
oscillator runs, because a 3 ps maximum step over the whole run would cost
some 500,000 steps. The tank then starts as in the start-up bench, from
1 mV with no current in the inductor, the pulse scaled by a first short run
that starts awake in standby (0.69 fC at typ). The bench prints the time
from en to 0.5 Vpp, and the tank's differential peak-to-peak over the first
cycle after the pulse as start_mvpp, which holds no limit
(tools/osc_post.py wake).

The startup bench also prints the enable kick at each corner: the drop of
the mirror's gate line within 15 ns of enable, its largest excursion from
1 ns after enable on, and the peak of pbias. The pnoise bench's passive run
holds en low and stops the reference source, keeping its 1 Mohm, so that
the mirror carries only what the 1 Mohm draws through the diode (under
1 uA by hand, about 0.2 uA a pair through the keeper) while the banks keep
their bias. The Q and parallel resistance it prints are then the tank's
own. It used to hold en low with the reference running, where the keeper
runs the pairs at 15.3 uA each (doc/design_review.rst, case D6).

Planted faults
--------------

The run checks three planted faults, and all three were caught:

- tests/faults/fine_bank_divider_swapped.patch swaps the sizes of the fine
  bank's series and shunt MIMs, and fine_span must miss with it.
- tests/faults/coarse_bit6_on_bit5_driver.patch wires coarse bit 6's switch
  gate to bit 5's driver, and model_coarse_step must miss with it
  (doc/model.rst).
- tests/faults/range_bits_coarse_only.patch sets the code search's range
  bits only at codes 0,0 and 127,127, and logic_bench must miss with it
  (doc/code_search.rst).

signoff/fine_array.toml plants a fourth, in the layout, which LVS must
refuse (doc/fine_array.rst).

Notes on the rows
-----------------

The span bench converts both steps to Hz with the typical tank at each end
(0.585 and 0.851 pF with the inductor's pull) at every corner, not with each
corner's own oscillator frequency. With all units off it also prints the
divider ratio (0.581 typ, 0.589 slow) and the capacitance of one bank node
with everything on it (190.8 fF typ, 202.3 fF slow, 179.4 fF fast).

The rollover rows run 20 fixed-seed mismatch samples at each corner.
Without mismatch (``signoff sim signoff/haltank.toml fine_dnl --corner typ
--samples 0``) the rollover steps lie between 0.936 and 1.067 LSB at typ.

The stretch rows are estimates and gate nothing. The phase noise is a
Leeson estimate. The carrier and swing come from the transient, the tank's
Q and parallel resistance from a .noise run with the core off (where the
output noise is 4kT Re Z), and the noise factor from a .noise run at the
running bias, as the share of the inductor's loss in the total. The drift
row and its causes are in doc/circuit.rst (Temperature drift).

The crossings of supply, temperature and process that the locked corners
leave out (ss cold at 1.32 V, ff hot at 1.08 V, sf and fs at both ends, and
the passives set against the transistors) were run outside CI by
``make crossed`` on the present design at 0.5 mA, with the present start.
Every row and design bound was met at all ten crossings, with about 1 % to
spare at both coverage ends (all on 2.3270 GHz at ss, bcs, 1.08 V, 70 C, all
off 2.5773 GHz at ff, wcs, 1.32 V, 0 C). doc/crossed_corners.rst gives the
outcome.

Simulation settings
-------------------

Every oscillator bench starts at the oscillator's steady state, as
benches/osc_start.sp sets it up, and reads its frequency from interpolated
zero crossings of v(tp) - v(tn) over 1 to 6 ns of a run at a 1.5 ps maximum
step (tools/freq.py). Before that run come two settling passes at a 6 ps
step:

1. The first, 4 ns from the operating point with en high, gives the running
   levels: the tank's common mode and amplitude, the tail mirror's gate
   line, the buffers' self-bias and the tail's own nodes.
2. The second, 4 ns from those levels, measures how far each slow node
   jumps over its first two cycles, and the run's start takes that jump out.

Each slow node is started where it settles: the PMOS gates at pbias, the
bank nodes at their DC level, an off coarse plate at rest plus 0.67 of the
tank's single-ended amplitude, and the gate line and the buffers at the
second pass's last four cycles. The run's differential kick, 70 mV scaled by
the second pass's swing over its last four cycles against its first two,
holds about the tank's final energy in the inductor. It is centred on the
running common mode less the common mode's own jump in the second pass, and
each AC-coupled node starts at its share of the kick. Each run of a two-run
deck (track, drift) starts from the nominal 70 mV, which the deck keeps
before its first analysis, so the two runs start alike.

The start-up bench starts from the operating point with en low, where the
tank is balanced, and raises en at 1 ns with a 50 ps edge. A current pulse
across the tank, 20 ps long and ending as en starts to rise, puts 1 mV
across it; the inductor then carries about 2 uA (1.8 uA at typ, 0 C, in a
run of the bench's deck made directly in ngspice and not kept). A first
run to 1 ns reads the step that a 50 uA pulse gives on the corner's tank at
the bench's codes, and the start-up run scales the pulse to 1 mV: 0.76 to
0.86 fC at codes 127,127 over the corners and temperatures. The bench prints
that start as start_mvpp, the tank's differential peak-to-peak over the
last cycle before en rises, which holds no limit and reads 1.003 to
1.006 mV. It runs 22 ns at a 3 ps maximum step, because the swing's
envelope and not its phase sets the start-up time.

Every simulation uses ngspice's KLU solver. On cover_off at typ, 0 C, run
directly in ngspice with four runs side by side, it took 208 CPU-seconds
against the default sparse solver's 405, with the same frequency to
0.001 ppm. In .ci/run, with eight runs sharing the cores, the oscillator
runs gained less (see Run cost). The noise runs of pnoise switch back to the
sparse solver, because ngspice has no noise analysis on KLU.

With the keeper and before the sleep switches, signoff noted that the
start-up bench's operating point with en low at fast, 70 C (codes 127,127)
converged only by ngspice's transient fallback, after gmin and source
stepping failed. The same operating point with a .nodeset of 0.45 V on the
tail and 0.3 V on both tank nodes converged by gmin stepping, to the same
node voltages to six digits (tank 0.232217 V, tail 0.333691 V, PMOS gate
61.6 mV, 175.4 uA from the supply), in a run made directly in ngspice and
not kept. With the sleep switches the bench needs no nodeset. In ``signoff
run signoff/haltank.toml`` its operating point at every corner and
temperature converges by dynamic gmin stepping, and at fast, 70 C it gives
a tail of 0.33366 V, a PMOS gate bias of 61.6 mV and 175.1 uA from the
supply. The sleep bench's operating point, taken awake with en high at
codes 0,0, needs source stepping at fast, and its figures are read at the
end of its transient.

The slow nodes
~~~~~~~~~~~~~~

The first cut started every run with a 0.2 V offset held across the
inductor, whose 9 ohm DC path turned it into 22 mA and about seven times the
tank's final energy. The first cycles then swung 1.7 V and left every
coupling capacitor away from its settled level, so the 3 to 9 ns window read
0.33 % high. doc/failures.rst gives the runs that found this.

Two slow processes remain in the design:

- The swing relaxes to its current limit over some 3 ns, with the tail
  mirror's gate line, which the tail's ripple reaches through the units'
  drains.
- The off coarse plates pump up from rest with a time constant of 15 to
  20 ns at typ, so the measured run starts them at their running level
  (doc/circuit.rst, Coarse plate bias).

At 0.5 mA a third shows in the frequency, the PMOS gates' return to pbias
through their 22 kohm, about 13 ns. The start sets the gates at pbias, but
over the first cycles their cycle mean drops some 5 mV below it, and the
frequency follows their return. At 64,64 and typ the sweep bench read over
24 to 29 ns gave 2.423502 GHz against 2.422575 GHz over 1 to 6 ns
(+383 ppm). A run of the same deck to 30 ns with the slow nodes saved showed
the gates' mean climbing from 61.9 to 65.3 mV (pbias 66.3 mV) while the
frequency rose by 174 ppm from 4 to 26 ns at a flat swing
(doc/failures.rst, Operating point). This is part of the frequency settling
item in signoff/pending.

The start before the present one, a single 8 ns settling run at 4 ps and a
measured run read over 8.5 to 13.5 ns, started the tail's own nodes at their
DC levels, and every slow node jumped over its first cycles. cover_off at
typ, 0 C read 164 ppm above its 24 to 29 ns value, and each oscillator run
cost about 300 CPU-seconds in .ci/run (doc/failures.rst).

Frequency settling
------------------

``make settle-check`` runs cover_off and track at each corner twice, once as
signoff runs them and once read over 24 to 29 ns, and a 120 ns start-up at
codes 64,64 and a 1.5 ps step that gives the time after enable until the
frequency holds within 40 ppm. It writes doc/settle_check.csv.

The record, ``make settle-check`` on the extracted array at 0.5 mA with the
two settling passes, read from 1 ns, with the sleep switches and the enable
kick's cancellation:

.. list-table::
   :header-rows: 1

   * - Corner
     - cover_off 0 C
     - cover_off 70 C
     - track fine 0
     - track fine 127
     - track step
   * - typ
     - -568 ppm
     - -226 ppm
     - -377 ppm
     - -389 ppm
     - +0.30 %
   * - slow
     - -554 ppm
     - -244 ppm
     - -415 ppm
     - -405 ppm
     - -0.33 %
   * - fast
     - -518 ppm
     - -194 ppm
     - -226 ppm
     - -222 ppm
     - -0.13 %

Each figure is the window's reading against the same run read over 24 to
29 ns, held to 100 ppm (the track step to 1 %). The track step holds at
every corner, and none of the twelve frequencies does. Every window reads
low, by 190 to 250 ppm at 70 C and 510 to 570 ppm at 0 C in all off. At
0.8 mA seven of the twelve held, with all off at 70 C 163 to 200 ppm high
and the track runs at slow about 150 ppm low (the record before the second
run's kick was mended and the ground devices grew with the bit). The
frequency now follows the PMOS gates' return to pbias through their
22 kohm, which the start does not take out. These cases stay in
signoff/pending. The errors are under a twentieth of the coverage rows'
margins.

Because the window reads lower at 0 C than at 70 C, the drift read in the
window is more positive than the drift read late. The drift bench read over
24 to 29 ns (``signoff sim signoff/haltank.toml drift --corner C --at
read_from=24n --at run_stop=29n``) gave -5.9 ppm/C at typ (2.4222 to
2.4212 GHz), -35.3 at slow (2.3646 to 2.3588 GHz) and +26.4 at fast (2.4853
to 2.4899 GHz), against the row's +0.2, -29.6 and +32.3. Read late the drift
still holds 40 ppm/C at every corner, with 4.7 ppm/C to spare at slow.

The times after enable at 64,64 from the same record, each run from the
start-up bench's 1 mV start, are in doc/datasheet.rst (Enable, disable and
the coarse hop): 38.3, 80.8 and 50.9 ns to 40 ppm at typ, slow and fast.
Read as 8-cycle means from those runs, the frequency 15 ns after enable is
237 ppm low at typ and returns with a time constant near 14 ns, that of the
PMOS gates' 22 kohm bias. At slow it is 1034 ppm low and at fast 255 ppm
high, and both return with a time constant near 22 ns, nearer that of the
gate line's residual kick (about 25 ns). The startup bench prints that
residual as gate_late_mv (2.1 to 2.2 mV at typ, 7.0 mV at slow, 0 C and
at fast, 70 C). A MIM injects a charge that follows vdd, while the units
give up one that follows their overdrive, so the two part at the corners.
The settling depends on the size of the start, because the start sets when
the swing, and with it the PMOS gates' drop below pbias, arrives against the
bias transients that enable sets going. At typ a start of 10 mV with no current
in the inductor (``signoff sim signoff/haltank.toml startup --corner typ
--at coarse=64 --at fine=64 --at startup_stop=120n --at max_step=1.5p --at
temp=27 --at start=10m``) read 68 ppm high at 15 ns and came within 40 ppm
after 32.1 ns. Enable also lifts the tank's common mode, which the coupling
capacitors carry onto the PMOS gates. The keeper holds the tank's common
mode near its running level while en is low (0.32 V at typ, operating
point, against 0.34 V running), so the lift is far smaller than the 0.4 V of
0.8 mA without it.

Step halving
------------

doc/step_check.csv is the step-halving record of every oscillator bench at
typ on the extracted array, written by ``make step-check`` with the earlier
start (not rerun with the present one). Halving the maximum step from 1.5
to 0.75 ps moved every frequency by 28 to 38 ppm, under the 50 ppm that the
step must hold. Its CPU times were taken with seven to nine simulations
sharing the 8 cores. The start-up bench with its present 1 mV start was run
again at half its step, ``signoff sim signoff/haltank.toml startup --corner
typ --at max_step=1.5p``: 5.747 ns at 0 C and 9.817 ns at 70 C, against
5.748 and 9.819 ns at 3 ps.

Run cost
--------

.ci/run on a clean clone of the design with the sleep switches (efe54b2),
with an empty HOME, took 25.1 minutes and 172.4 CPU-minutes (user time) in
all, pytest and signoff/fine_array.toml included, with nothing else running.
The ceiling is 180 CPU-minutes, which keeps a 2-core machine inside CI's
120 minutes. Its figures equal those of the working tree's signoff run in
the README's results table to the last digit. The new benches cost
4.5 CPU-minutes (sleep) and 7.1 CPU-minutes (wake) over the three corners,
each run alone with ``signoff sim signoff/haltank.toml BENCH --corner
typ,slow,fast``.

The design before the sleep switches took 15.2 to 18.5 minutes and 99.2 to
107.5 CPU-minutes on clean clones (b3a2a66, 69c69cd, c3eb5ee). The new
benches account for about 12 of the rise. The rest came with every bench
running slower, those that did not change as well: the flow took 6.9
minutes against 4.3 and the logic bench 2.1 against 1.1. The same lo run at
typ with the same circuit took 123 and then 149 CPU-seconds a few minutes
apart on this machine, so the machine's own speed moves by some 20 %, and a
run near the ceiling needs to be watched.

From the first to the last file written in each bench's run folder, with
eight simulations sharing the cores, the benches of that run took the times
below. Each runs on one thread except the model bench, which runs its two
transistor transients side by side, and the flow, which runs OpenROAD on
four.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes
     - Before the sleep switches
   * - drift
     - 7.1
     - 4.6
   * - flow
     - 6.9
     - 4.3
   * - fine_dnl
     - 5.8
     - 3.7
   * - model
     - 5.7
     - 3.9
   * - cover_off
     - 5.1
     - 5.2
   * - track
     - 5.0
     - 3.5
   * - lo
     - 5.0
     - 3.1
   * - startup
     - 4.3
     - 2.9
   * - pnoise
     - 4.3
     - 2.9
   * - wake
     - 4.2
     -
   * - model_sweep
     - 2.7
     - 1.3
   * - cover_on
     - 2.6
     - 3.7
   * - logic
     - 2.1
     - 1.1
   * - sleep
     - 1.9
     -
   * - span
     - 1.6
     - 1.2

The three faults took 158 s. ``signoff run signoff/fine_array.toml`` takes
under a minute.

At 0.8 mA the same script took 13.5 minutes and 90.3 CPU-minutes here with
nothing else running, and 59 to 80 CPU-minutes before the flow and the
search bench. The earlier script took 21.4 minutes and 124 CPU-minutes on
the machine that the earlier records were made on, before the model's
benches. The ratio between the two machines is not settled (123 there
against 79 here for one script, 124 against 59 for another), and the next
run there must be recorded.

``make`` on a clean clone with an empty HOME took 6.0 minutes and
40.8 CPU-minutes with the sleep switches (72bc920), and left the
tree as committed. Before them it took 3.9 minutes and 26.5 CPU-minutes
(b3a2a66).
