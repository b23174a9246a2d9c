Design review
=============

The architecture was reviewed before any design work by reading it against
the requirements, the limits and the kit's model cards, and by hand
calculation. No simulation was run for the review. Each case below was then
either fixed in the architecture or left with a reason, and the last column
names the row, bench or test that covers it. A second reading of the
architecture added case S1. Once the first cut had landed, the plan for the
corners, the drawn array and the model was read again against the landed
netlists and measured run times, which added cases L1 to L5. Before the
model, the coarse hop and the code search were built, the remaining work was
read once more with the landed records, which added cases M1 to M5. Cases M3
to M5 concern the core's bias, which was changed last, with the operating
point as its own case.

With every row of the specification signed off, the landed design was read
again as an integrator meets it: the netlists, the lo and startup waveforms
at slow, the noise runs, the search RTL against further cases and the
flow's reports. Every case of that reading was seen in a run or read in a
file, and gave cases D1 to D6; a later reading of the start-up waveforms
gave D7, and of the datasheet against runs D8. The work beyond the
specification was then read against the landed netlists and RTL by hand
calculation, which gave cases N1 to N5. Cases marked as later work are not
covered yet, and the last column names the run that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Slow corner (ss, 1.08 V, 0 C). A DC cross-coupled NMOS and PMOS stack
       on a PMOS tail needs about 1.44 V, so the tail collapses and the core
       does not start.
     - PMOS gates are AC-coupled from the opposite tank node and biased from
       a replica of the tail branch. The NMOS pair stays DC cross-coupled.
     - startup and both coverage rows at slow. The lo bench prints the tail's
       V_SD margin over V_DS,sat, which must be at least 50 mV at slow.
   * - R2
     - serious
     - One self-biased inverter idles near its threshold at 1.08 V and swings
       only 0.5 to 0.7 Vpp into the LO driver input.
     - The buffer is a self-biased inverter and a plain inverter on one
       header switch, with about 100 fF of coupling.
     - function_drive at every corner and function_typ at typical.
   * - R3
     - serious
     - Tracking from 0 to 70 C drifts by about 94 fine codes, more than the
       search leaves, and a coarse hop with a fixed fine offset lands in a gap
       or reversal because of the MSB's mismatch.
     - Codes may change while the LO runs. The search ends with fine inside
       32 to 95 and has a fine-only mode. A hop changes coarse by one and
       reruns the fine-only search.
     - The hop case of tb/code_search_tb.sv (load 63,110, then 64 with a
       fine-only search, landing within one fine step on the RTL), and
       ``make hop``, the 63 to 64 hop on transistors (doc/hop_typ.csv).
   * - R4
     - serious
     - With no LO count or a target out of range, the search clears every
       bit and raises done with codes that look like success.
     - done always rises, with status bits for a missing LO and for targets
       above and below the range. Each window starts 20 ns after a code
       change.
     - tb/code_search_tb.sv on the RTL and on the netlist, through
       ``make logic`` and the rows logic_bench and logic_reset: an LO held
       from reset and one stopped mid-window (no_lo), a 1 GHz LO (no_lo),
       targets above and below the range (codes 0,0 and 127,127 with their
       range bit), reset in the second window, and a second start and a
       load while busy. The RTL run also checks that every window opens at
       least 20 ns after a code change.
   * - R5
     - serious
     - At the fast corner with all caps on, the MIM share of the tank is near
       80 %, so the low MIM corner lifts the frequency above 2.35 GHz.
     - Coverage is budgeted per code with that code's MIM share. The coarse
       unit is 2.05 fF and all-on sits at 2.21 GHz at typical.
     - coverage_all_on at fast, 0 and 70 C.
   * - R6
     - serious
     - A bank node biased through 200 kohm settles with a 76 ns time
       constant, so the fine units sit off their bias for the whole run.
     - The bank node is biased through about 10 kohm from a divider near
       0.9 vdd. Oscillator benches start from the operating point with en
       high, except startup.
     - track, both coverage rows and startup at every corner.
   * - R7
     - minor
     - The inductor's series R pulls every frequency down by 1/(2 Q^2) and
       gives about -39 ppm/C through its temperature coefficient.
     - Frequencies are computed with that pull. The drift row is expected
       near its limit.
     - cover_on, cover_off and drift.
   * - R8
     - minor
     - The coarse step was quoted at one value for every code, but it is
       4.7 MHz at all off and 2.7 MHz at all on.
     - Steps are quoted in fF and in Hz at the code where they apply.
     - The span bench prints the coarse steps in Hz.
   * - R9
     - minor
     - At slow the divider's droop and the thicker oxide bring the fine span
       ratio close to 2.
     - Fine full scale of 5.3 fF with a 0.33 fF unit at L = 0.2 um, and C_s
       and C_p scaled to keep the divider ratio near 0.53.
     - fine_span at slow.
   * - R10
     - minor
     - At fast, all off and 70 C, the bank node swings 0.22 V peak, and a bias
       at vdd would put 1.54 V on the unit gates.
     - The bank bias sits near 0.9 vdd with a window of plus or minus 0.22 V,
       at most 1.5 V on a gate.
     - The lo bench prints the peak unit gate voltage.
   * - R11
     - minor
     - Switching the tail at its gates makes a large gate line slew on 50 uA
       for about 14 ns. With en low, the bench's iref sink has no DC path.
     - The tail is turned off by a series switch, the diode stays biased, and
       en low leaves the reference branch on.
     - startup at every corner, from an operating point with en low.
   * - R12
     - minor
     - A transient fine_dnl run costs about a minute a sample, 60 CPU-minutes
       for 20 samples at three corners.
     - fine_dnl is an .ac run at the bank's operating point. The large-signal
       step is left to the track bench.
     - CI run time.
   * - R13
     - minor
     - A trapezoidal step of 4 to 5 ps reads the all-on frequency about 1 MHz
       low.
     - Every oscillator bench keeps a fixed maximum step that moves the
       frequency by less than 50 ppm when halved.
     - The step-halving figure recorded once for each oscillator bench.
   * - S1
     - serious
     - The fine-only search at a kept coarse code can end at fine 0 while the
       LO is still slow (or at 127 while still fast), for example after a
       wake at 70 C that needs fine -13. The range bits only cover codes 0,0
       and 127,127, so done rises with no status, and firmware takes a wrong
       channel.
     - In fine-only mode the range bits are set when fine 0 is still too slow
       or fine 127 still too fast at the kept coarse code, so firmware hops
       coarse again.
     - Two cases of tb/code_search_tb.sv at coarse 64: a fine-only target
       above fine 0 ends at 64,0 with above_range, and one below fine 127
       ends at 64,127 with below_range, on the RTL and the netlist. The
       planted fault range_bits_coarse_only sets the range bits only at the
       coarse ends, and logic_bench catches it through these two cases.
   * - L1
     - serious
     - CI time. The first cut's whole run took 112 CPU-minutes, and the
       extracted array, 40 more rollover samples at slow and fast, the
       array's own checks, the model, the flow and two more faults would add
       about 80. On a 2-core machine that passes CI's 120 minutes.
     - Start-up runs stop at 18 ns at a 3 ps step, every oscillator bench
       starts from two settling passes at a 6 ps step and reads 1 to 6 ns,
       every simulation uses KLU, and faults aim at short benches (span and
       LVS). .ci/run on a clean clone took 124 CPU-minutes and 21.4 minutes
       on 8 cores, under the 150 CPU-minutes.
     - CPU-minutes and wall time of the whole run, recorded in
       doc/verification.rst (Run cost).
   * - L2
     - serious
     - Code search bench. One fine step moves the half-period of LO/16 by
       about 0.095 ps, so a behavioural LO with delays rounded to 1 ps lumps
       some ten codes together, and the fine search and S1 cannot be checked
       finer than plus or minus five codes. The window that resolves half a
       step was never stated.
     - The bench places the LO's edges at absolute times kept in real
       arithmetic, with a 1 fs time precision, and its tank follows the
       model's equation with the model's typical parameters
       (tb/lo_table.svh, from model_sweep at typ by ``make lo-table``). The
       window is 1024 cycles of a 2 MHz reference, 512 us or 31.25 kHz of
       LO a count, and a full search takes 7.7 to 14.9 ms
       (doc/datasheet.rst).
     - The band cases of tb/code_search_tb.sv (2.40 to 2.48 GHz and both
       coarse ends), each within one fine step of the target's code on the
       RTL, with the S1 and hop cases.
   * - L3
     - serious
     - Coarse hop on transistors. The hop from 63 to 64 moves fine by about
       50 codes. A model 7 % high in step still passes model_step, but
       predicts a 47-code move, so the transistors land about three fine
       steps from the prediction and a two-step test fails.
     - The landing is judged as the change of the settled frequency from the
       same run's frequency before the hop, within two fine steps plus the
       model's step error times the codes moved. The first run landed
       11.2 steps high. The model was not the cause: the bank's common-mode
       load at twice the carrier stepped unevenly at 63 to 64, the
       voltage-limited core turned that into 0.72 fF, and the running step
       came out 23 % short. The ground devices now grow with the bit. At
       0.5 mA the hop waits until 36 ns, after the start's slow mode, and
       lands 0.27 steps from the model's code, within 2.46.
     - make hop (doc/hop_typ.csv) at typ, and benches/coarse_common.sp.
   * - L4
     - serious
     - Fault wiring. Once every bench simulates the extracted array, a slip
       patched into cells/fine_array.sp changes no figure and only LVS sees
       it. A slip in a bank moves the model's bank runs and its transistor
       runs alike, so the model's agreement row cannot catch it.
     - The circuit fault goes in cells/fine_bank.sp, the undrawn parent, and
       is caught by fine_span on the short span bench. The layout fault goes
       in layout/fine_array.py and is caught by LVS. The model's fault wires
       coarse bit 6's switch gate to bit 5's driver in cells/coarse_bank.sp,
       and the model_sweep bench, bank runs and the model alone, catches it
       on a row of the project's own: the smallest coarse step read
       -217.2 MHz at typ against a bound above zero.
     - fine_bank_divider_swapped and coarse_bit6_on_bit5_driver in
       signoff/haltank.toml, b2_unit_on_bn in signoff/fine_array.toml.
   * - L5
     - serious
     - Drawn bank nodes at slow. Some 30 fF more per side on bp and bn, with
       their mutual capacitance counted twice in differential mode, takes
       fine_span from 2.23 to about 2.0 while all-off moves by only 0.34 %.
     - bp and bn spines are kept apart (0.41 fF between them, extracted).
       The extracted bank-node capacitance comes out of C_p, which also
       makes up for the 16 % smaller unit step of the extracted devices.
       The span bench prints the divider ratio and the bank node's
       capacitance.
     - fine_span at slow on the extracted array.
   * - M1
     - serious
     - CI budget. The whole run took 124 CPU-minutes on the machine that the
       project records, and the model bench's six transients, model_sweep,
       its fault, the flow and the search bench with its fault would make
       about 161, over the 150 set before. The model bench's transients in
       series would put the 8-core run near 28 minutes.
     - The ceiling is 180 CPU-minutes, from 240 CPU-minutes in CI's
       120 minutes on 2 cores with a quarter kept for serial tails and a
       slower machine. The model bench runs its two transistor transients
       side by side, one thread each, at the other oscillator benches' cost.
       .ci/run on a clean clone took 9.1 minutes and 59 CPU-minutes here
       with the model's benches, the model bench, model_sweep and the bank
       fault about 11 of them. With the flow, the search bench and the logic
       fault it took 13.5 minutes and 90.3 CPU-minutes, the flow's own steps
       4.1 of them. At 0.5 mA it took 18.5 minutes and 107.5 CPU-minutes
       on a clean clone, with six short simulations beside it for a while.
     - Wall time and CPU-minutes of the whole run, and each bench's time
       from its run folders, in doc/verification.rst (Run cost).
   * - M2
     - serious
     - Tracking at the new bias. The search leaves fine anywhere in 32 to
       95. At slow, 26.8 ppm/C is about one fine code a degree, so from fine
       95 at 0 C fine runs out at about 32 C. A datasheet that said no hop
       is needed would lose the channel as the die warms.
     - The datasheet gives, for each corner, the span that needs no hop (32
       codes times the track step over the drift) and the firmware sequence
       for a hop: coarse by one, then the fine-only search with its range
       bits.
     - The tracking table of doc/datasheet.rst (at 0.5 mA: all of 0 to 70 C
       at typ, 28.5 C at slow and 32.0 C at fast with no hop; one hop from
       0 to 70 C with the row's drift, and a second possible at slow with
       the drift read late), and the hop case of tb/code_search_tb.sv.
   * - M3
     - serious
     - Disabled current. A keeper that holds the tank with en low adds about
       30 uA to the current drawn with en low, on top of today's worst of
       164 uA at fast, while a smaller replica takes some of it back.
     - The bound is today's worst plus the keeper's own current, 192 uA at
       fast, recorded at each corner. A power-down mode is later work.
     - The lo bench's disabled_ua at each corner: 148.6 uA at typ, 133.8 at
       slow and 175.4 at fast (`signoff run signoff/haltank.toml`,
       extracted).
   * - M4
     - serious
     - The recorded bias attempts predate the settled start and the
       rest-biased coarse plates, and their own figures lose margin, so
       the drift at slow could read higher than recorded.
     - The combination was run again at three corners before any tuning,
       and every binding row is held to a floor at the worst corner: both
       coverage ends 1.5 % inside their limits (all on at most 2.315 GHz,
       all off at least 2.588 GHz), track step at most 81 kHz, fine span at
       least 2.2, start-up at most 20 ns, LO swing at least 95 %.
     - The rerun in doc/failures.rst (Operating point), where the drift at
       slow read 42.3 ppm/C against the 26.8 recorded before, and every
       binding row at three corners in the whole signoff run (README,
       Results).
   * - M5
     - serious
     - The core's operating point. At 0.8 mA the tank nodes at typ swing
       from 5 mV to 0.742 V with the tail node at 0.68 to 0.77 V, so both
       pairs spend every peak in triode. The running core's capacitance then
       falls as the swing shrinks with temperature, which is the drift
       (89 ppm/C at typ, 118 at fast), and the current beyond the edge of
       current limiting buys no swing.
     - The default code biases the core at the edge of current limiting:
       62.5 uA tail units at L = 1 um, 0.5 mA at code 4, with a 31 uA
       keeper with en low and a 4.5/9 um buffer first stage behind 152 fF.
       The drift rises with the current at both the slow and the fast
       corner, so 0.5 mA is where the two corners meet at about equal and
       opposite figures.
     - The drift stretch row at three corners in `signoff run
       signoff/haltank.toml` (extracted): -29.6, +0.2 and +32.3 ppm/C at
       slow, typ and fast, with the attempts in doc/failures.rst.
   * - D1
     - serious
     - Coverage once drawn. At the worst crossing all off reads 2.5773 GHz,
       13.6 fF (differential) from 2.55 GHz. The schematics carry 0.1 fF on
       each coarse plate, and the kit's cap_cmim has no bottom plate. With
       0.5 fF a plate the span bench at slow gave an all-off coarse
       capacitance of 73.1 fF against 55.9 fF, which puts the crossing near
       2.543 GHz, below its limit.
     - Bottom-plate estimates in every undrawn MIM. The coarse bank is drawn
       next, with the heavier plate on the tank side, and its range is
       re-balanced on its own extraction. The crossings are then run again.
     - Later work, not covered yet: cover_off and cover_on on the extracted
       coarse bank at three corners, and ``make crossed``.
   * - D2
     - serious
     - The inductor sat inside the top cell with no tank pins, so the IP
       could not be wired to the receiver's inductor. The coverage margins
       at the crossed corners allow only about 5.88 to 6.13 nH with no
       capacitance to ground.
     - Tank pins tp and tn on the IP. Every testbench places
       cells/inductor.sp on them (benches/osc_pins.sp), and the datasheet
       states the inductance window.
     - Every bench, through the IP's new top level, and
       doc/inductor_window.rst, written by ``make datasheet-table`` from the
       coverage rows of the whole signoff run and included in the
       datasheet.
   * - D3
     - serious
     - The code search counts an LO divided by 16 that nothing builds. A kit
       flip-flop (dfrbp_1, Q_N to D) divided 2.0 GHz by 2, but 2.4 GHz by 4
       and 2.75 GHz by 5 at ss, 1.08 V, 0 C.
     - A prescaler in the IP: two dynamic divide-by-2 stages at transistors,
       then kit cells, enabled by div_en.
     - Later work, not covered yet: a prescaler row at every corner.
   * - D4
     - serious
     - A reference stopped for 300 us inside the window of coarse bit 6
       ended the search at 62,0 (-6158 ppm) with no status bit, and 450 us
       wrapped the 17-bit count and raised no_lo. count is not written on
       the no_lo exits, and an LO that halves in the final window raises
       nothing.
     - A saturating count with an overflow flag in the LO domain, count
       written on every exit, a check of the final window, and a last
       window that picks the nearer of the last two codes.
     - Later work, not covered yet: cases of tb/code_search_tb.sv (see N5).
   * - D5
     - moderate
     - With en low the IP draws 134 to 175 uA (reference 50.5, replica
       30.4, keeper 30.5, follower 5.3, ladders 17 uA) and has no sleep.
     - pd turns every bias branch off, at most 1 uA at every corner, and the
       bias settles within 1 us after pd falls.
     - The rows sleep_current (benches/sleep.sp) and wake_time
       (benches/wake.sp) at every corner, and standby_current (the lo
       bench, at most 192 uA) at every corner.
   * - D6
     - labelling
     - The noise bench's passive run held en low, so the keeper ran the
       pairs at 15.3 uA each. At slow it printed R_p = 2676 ohm and
       Q = 14.4, above the inductor's own Q. With the keeper's switch held
       off it gave 875 ohm and 9.5. The phase-noise estimate itself agrees
       within 0.01 dB.
     - The passive run holds the core truly off.
     - The pnoise bench's passive run, with en low and the reference
       source stopped, must print a Q at or below the inductor's at every
       corner. It printed Q = 9.14, 9.56 and 8.18 (R_p = 878, 888 and
       820 ohm) at typ, slow and fast, and the phase noise moved by under
       0.1 dB (-114.11, -115.73 and -111.34 dBc/Hz), in ``signoff run
       signoff/haltank.toml``.
   * - D7
     - labelling
     - Both start-up benches began near 10 mV pp: an .ic left 110 uA in the
       inductor; the wake seed stayed on.
     - 1 mV from a 20 ps pulse scaled to the tank.
     - start_mvpp of both benches, every corner.
   * - D8
     - labelling
     - The documents gave amp 0 to 7, a hop with no missing half-cycle at
       the outputs, and no supply pushing.
     - Code 0 and the outputs' hop written as failing; pushing given.
     - Datasheet Operating range and coarse hop.
   * - N1
     - serious
     - CI time with the coarse bank drawn. Magic extracts every unit and
       finger as its own device (the fine array came out at 406 devices, 116
       of them shorted dummies). The coarse bank would come out near 750
       devices where its schematic has 64, and the oscillator near 1,300
       instead of 620. The transistor transients, most of the whole run's
       CPU time, would roughly double, to 165 to 200 CPU-minutes with the
       new benches.
     - One cover_off at typ on the extracted bank is timed before the bank
       lands. If the whole run would pass 180 CPU-minutes, the bank is
       signed off on a project netlist (``extracted = "path"``) that merges
       each bit's parallel devices and drops the shorted dummies.
     - Later work, not covered yet: CPU-minutes of the whole run and of each
       bench, recorded when the bank lands.
   * - N2
     - serious
     - Model fault once the bank is drawn.
       coarse_bit6_on_bit5_driver.patch edits cells/coarse_bank.sp, but
       with the layout key every bench reads the extracted bank, so
       model_coarse_step stays at 2.709 MHz and nothing is caught (case L4
       again).
     - The fault moves to the layout script, with ``build = "make layout"``
       in its entry, or to a slip in a cell that stays schematic and still
       moves a model row.
     - Later work, not covered yet: the faults check once the coarse bank
       is drawn.
   * - N3
     - serious
     - Quiet enable. An idle tail unit sits in triode with its drain at vdd
       and gives up about 150 fC as it saturates, which is the 33 mV drop
       of the gate line (about 5 pF) at slow, and pbias jumps from 71 to
       112 mV for about 10 ns. Holding the drains at their running level
       makes the units conduct, which is steering and raises standby by
       0.5 mA, past the bound of M3. The settled-start benches, which never
       toggle en, still read 200 to 580 ppm low, because the PMOS gates'
       22 kohm bias (about 13 ns) sets the settling, so a quiet enable would
       still leave 33 to 49 ns to 40 ppm.
     - The kick is cancelled by dummy charge injection where that is cheap,
       with no standby current, and the residual is printed. The frequency
       settling stays open, traced to the PMOS gate bias.
     - The startup bench prints the gate line's drop, its largest
       excursion from 1 ns after enable on, and the pbias peak at each
       corner. With a MIM of 23 fF a unit on each group's complement the
       drop is 18 to 30 mV (38 to 59 mV without), and from 1 ns after
       enable the gate line stays within 2.1 to 8.1 mV of its standby level.
       The frequency settling item stays in signoff/pending.
   * - N4
     - serious
     - Sleep current. With the reference stopped, the benches' 1 Mohm on
       iref still draws about 1.1 uA through the diode at fast, and a
       pull-up on the gate line would draw 1.3 uA. With en high in sleep,
       the buffers' headers follow en and both self-biased inverters idle
       at their trip points, hundreds of uA.
     - A series switch opens iref in sleep, and pd overrides en inside the
       IP. The sleep bench steps the reference source to zero and keeps its
       1 Mohm.
     - The sleep_current row (benches/sleep.sp) at every corner, with every
       code and amp pin low and then high and en high, and the wake_time
       (benches/wake.sp) and standby_current rows.
   * - N5
     - serious
     - Stopped reference. Every decision is clocked by the reference, so a
       reference that stops and never returns leaves done low for ever (case
       R4). A 20 us stop in the fine bit 1 window at 2.44 GHz adds about
       3,050 counts, under the overflow guard of about 88,000, and lands one
       or two steps off (up to 59 ppm) inside a final band of two steps.
     - The overflow is flagged in the lo_div16 domain and ends the search
       with a status bit once the reference runs again. The datasheet gives
       the longest search time, 14.9 ms, for a firmware time-out. The final
       band is 3 counts (about 38 ppm), since a clean search with the
       nearer-code window ends within about 2.5.
     - Later work, not covered yet: cases of tb/code_search_tb.sv for a
       300 us stop in a coarse window, a 450 us stop, a 20 us stop in a fine
       window and an LO that halves in the final window.
