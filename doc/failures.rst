Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that went in.

Core and tail
-------------

- With an 8 um series enable switch per tail unit, its well on vdd, the
  switch dropped 64 to 76 mV through body effect and left only 34 mV of tail
  margin at the slow corner. The switch was widened to 16 um per unit and
  pbias lowered (rppd shortened from 10 to 8 um), for 92 mV of margin.
- At 32/48 um the pair's (gm_n + gm_p)/2 was 4.1 to 4.3 mS, short of 4.4 mS,
  because the PMOS sits near V_DS,sat and the mirror runs low at slow.
  Widening to 52/56 um met it at every corner and temperature, at the cost of
  about 0.155 pF of core capacitance against the 0.10 pF budget. The padding
  MIM absorbs the difference.
- Enable lifts the tank common mode from about 0.04 V to 0.54 V, and the
  coupling capacitors carry this step to the PMOS gates. The 20 kohm gate
  bias takes about 13 ns to recover, with the tail in triode meanwhile, so
  start-up at slow grew from 4.5 to 14 ns. It stays well inside 40 ns. A
  standby half unit that holds the tank with en low would remove the delay,
  but it changes what en low means and costs 50 uA, so it was not taken.
- The PMOS gate resistor, rppd 0.5 x 40 um, measured 18.6 kohm at the fast
  corner. It was lengthened to 44 um to stay above 20 kohm.
- A .param named ln collides with ngspice's built-in log function and fails
  as "Undefined parameter [l]". Parameters avoid built-in function names.

Buffer
------

- The first stage as a 1/2 um self-biased inverter swung only 57 % of vdd at
  the slow corner. At 1.08 V and ss its bias sits near threshold, so it could
  not slew the second stage's gate. It was widened to 3/6 um, which gives full
  swing at slow.
- A 0.3 pF decoupling capacitor on the header rail did not change the swing.
  The droop on the 1 mA edges comes from the header itself, so the capacitor
  was removed.
- The buffer_start bench first raised en at 1 ns. While the buffer is off its
  input bias drifts through the feedback resistor, so both initial states were
  gone before enable and the figure was flattered. The edge moved to 0.1 ns.
- The first buffer netlist did not run, because the kit's MOS, MIM and rppd
  devices are subcircuits and need instance names starting with x.

Banks
-----

- The coarse unit's off capacitance was 25 % of its on capacitance with a
  1.5 um switch and separate pull-up and pull-down devices on each plate. The
  switch went down to 0.7 um, and one minimum pass device per plate now biases
  both states (13 to 15 % off ratio).
- Biasing the coarse bottom plates toward vdd put 1.6 V on them at the fast
  corner. The pass gates now sit at 0.75 vdd, for about 1.36 V peak.
- A multiplier m on the kit's cap_cmim does not scale it, so bits 1 to 6 of the
  coarse bank lost most of their step (bit 6 added 0.19 fF). The MIMs are
  separate instances, and only the MOS devices keep m.
- Operating points of the fine bank were slow, because plain Newton iteration
  never converges through the decoder's kit gates from a zero start. The bank
  benches set noopiter and go straight to gmin stepping, which halved the time
  of a fine_dnl sample to about 15 CPU-seconds. That is still above the
  10-second budget.
- A rest level for the off plates tapped from the pass-gate ladder at 0.5 vdd
  was ruled out before it was built. A 0.15/0.13 um pass device with its gate
  at 0.75 vdd and its source at 0.5 vdd carries 4.8 pA at ss, 1.08 V, 0 C and
  56 nA at ff, 1.32 V, 70 C (the device alone at its operating point in
  ngspice), so a plate pumped high would take hundreds of microseconds to
  come back at slow and would load the tank at fast. rest now comes from a
  follower built of pass-device fingers, and a plate's current stays between
  4 and 20 nA at the three corners and seven crossings tried (the bias cell
  alone in ngspice, with the plate 0.3 V above rest).
- With the follower's gate on pass_bias, switching every bit off at once
  (127 to 0, the bank alone on the driven tank of benches/plate_bias.sp at
  typ, 0 C, run in ngspice) kicked pass_bias from 0.90 to about 1.26 V with
  the charge of the pass devices leaving inversion. The follower lifted rest
  from 0.50 to 0.74 V and pumped the plates to 0.93 V, 0.13 V over their
  level, and they came back at only 0.8 mV/ns, since the follower cannot
  sink. A 0.3 pF MIM on pass_bias cut the kick to 0.09 V but held it for tens
  of nanoseconds. The follower's gate now has its own ladder, which moved by
  about 15 mV in the same step.
- With one 0.74 um rest device for every bit, the off node of bit 6 sagged
  under the pulses of its 128 plates, and 15 ns after a start from 0.3 V its
  plates were 65 mV behind bit 0's. The rest device now grows with the bit
  from bit 3.
- With 2.5 uA in the follower and its gate level with the pass gates, rest
  sagged by 0.11 V while the swing pumped the plates up from the operating
  point and took some 20 ns to come back, because a follower in weak
  inversion has an output conductance of only its current over nUt. 11 ns
  into that start the plates were 76 mV under their level. The follower now
  runs at 10 uA with its gate 46 mV above the pass gates, which keeps a
  plate's current as it was and left the plates 43 mV under their level at
  11 ns.

Whole oscillator
----------------

- The oscillator transients of the whole circuit cost about 13 CPU-seconds per
  simulated ns at a 1.5 ps step, because the load of some 460 PSP devices
  dominates every iteration, and the fine array alone is 290 of them. A 35 ns
  run of the lo deck at typ, with the banks and buffers and a stand-in core,
  took 322 CPU-seconds at a 2 ps step. The runs were cut to 9 ns, starting
  from a 0.2 V differential offset so the swing is near its final value at once,
  and frequency is read over 3 to 9 ns.
- Frequency keeps settling after that window. The cover_off deck at typ and
  0 C, lengthened to 30 ns and run directly in ngspice, read 2.6490 GHz over 3 to 9 ns and 2.6404 GHz over 27 to 30 ns
  (0.33 % lower), while the differential swing grew from 1.62 to 1.69 Vpp with
  a time constant near 10 ns. The off coarse plates, biased only by minimum
  pass devices in weak inversion, creep upward over the same time. A poly bias
  on the plates of bits 4 to 6 was tried: it held those plates still but left
  the frequency drift unchanged (2599 ppm against 2787 ppm between the 6 to
  9 ns and 27 to 30 ns windows), cost about 2 % of tank conductance and added
  72 uA, so it was not taken. Two more 30 ns runs at the same point narrowed
  the cause. When the oscillation grows, the tank common mode falls by about
  50 mV, and the coupling capacitors carry that step onto the PMOS gates,
  whose 22 kohm bias recovers with a time constant near 13 ns. With the gate
  resistors halved to 11 kohm, the frequency moved by 230 ppm from 15 to
  30 ns against 840 ppm before. A 2 pF bypass on pbias changed nothing. The
  gate resistors stay at 22 kohm, because the bias must stay above 20 kohm to
  keep the tank's Q, so the settling is listed in signoff/pending.

- The first settling analysis above blamed the PMOS gate bias. Runs of 14 to
  30 ns at typ, 0 C, codes 0,0 with every slow node saved (ngspice on the
  cover_off deck, schematic array) showed that the 0.2 V offset itself was
  the main cause. Held across the inductor, whose DC path is 9 ohm, it starts
  the tank with 22 mA and about seven times its final energy, so the first
  cycles swing 1.7 V differential. That overshoot charges every coupling
  capacitor (PMOS gates, bank nodes, buffer inputs) away from its settled
  level and pumps the coarse plates up. A 70 mV kick, about the tank's final
  energy, with each coupled node started at its share of the kick, cut the
  error of the 3 to 9 ns window from 3300 to 210 ppm.
- Two short passes that measured the running common mode and corrected it by
  a secant step left the 2 to 6 ns window 820 ppm high. Presetting the
  buffers and the tail mirror's gate line from those passes did not help,
  because the passes were shorter than the nodes' own settling. The tail's
  ripple reaches the mirror's gate line through the units' drains and moves
  the tail current with a time constant near 3 ns, and the buffers'
  self-bias settles as fast. The benches now run 12 ns at a 3 ps step first
  and start the measured run from the means of every slow node over its last
  2 ns.
- The coarse bank's off plates have no defined DC level. Their minimum pass
  devices conduct only while a plate swings low, so the plates are pumped up
  by the swing and then float. After the large kick they sat near 1.19 V
  and stayed, with small kicks they crept up by 2 to 3 mV per ns, and their
  level moved the frequency by about 1000 ppm between the two cases. At
  1.19 V an off switch sees about 1.54 V between its plate and its gate at
  typ, over the 1.5 V rating of the lv devices. A linear bias through rhigh
  was tried: 1 Mohm per unit and side keeps the loss near 3 %, but rhigh's
  own capacitance (0.1 fF per um) put up to 35 fF on a bit 0 plate, so the
  coarse steps ranged from 0.57 to 8.9 fF. Resistors on bits 4 to 6 alone
  gave those units a 4 % larger step than the pass-biased ones, and the
  63 to 64 step reached 3.8 fF, which took fine_span at slow to 1.35. The
  change was reverted. off_k now switches between a rest level and vss, and
  the pass devices, in weak inversion on both sides, bring an off plate back
  to its level from above and below (see Banks).

- With the settled start and the extracted array, the whole signoff run took
  187 CPU-minutes against its budget of 150. The cover_off deck at typ and
  0 C, run directly in ngspice with `rusage all`, showed why. The measured run
  at 1.5 ps spent 160 of its 405 CPU-seconds factorising the matrix with
  ngspice's default sparse solver, seven times as much per iteration as the
  4 ps settling run of the same circuit (5 of 54). With KLU (option klu in the
  [spice] options of both configurations) the run took 208 CPU-seconds and
  gave the same frequency to within 0.001 ppm. The start-up runs, which were
  not slowed in this way, now take a 3 ps step and stop at 18 ns. In .ci/run
  on a clean clone this took ngspice's analysis time from 128 to 91
  CPU-minutes, but the whole run only from 187 to 177 CPU-minutes, because
  with eight simulations sharing the cores an oscillator run still took about
  250 CPU-seconds of analysis, and the rest of the run was not touched.
- With KLU switched on for every run, pnoise gave no figure: ngspice refuses
  a noise analysis on KLU and left no spectrum to write. Its two noise runs
  now set option sparse first.
- With the off plates biased to a defined level and started at it, the
  settling record got worse at typ and slow: all off at 0 C now reads 164 ppm
  (typ) and 172 ppm (slow) above the same run's 24 to 29 ns window, against
  78 and 69 ppm before, while fast at 0 C improved from -149 to -70 ppm.
  The cover_off deck at typ and 0 C, rerun in ngspice with every slow node
  written out and averaged over whole cycles, showed the plates within 7 mV of
  their level throughout, and the frequency falling by 434 kHz from the
  window to 24 to 29 ns while the PMOS gates' mean fell by 3.5 mV and the tail
  mirror's gate line by 0.4 mV. The measured run does not start where the
  settling run ended. Its pbias averages 106.6 mV against the settling run's
  98.6 mV, and its tank common mode settles 7 mV above the level the kick is
  centred on, so the gates' mean sits about 5 mV above pbias in the window
  and falls toward it through 22 kohm with a time constant near 13 ns. The
  old plates crept up over the same time and raised the frequency, which had
  hidden part of this. Presetting the gates nearer the measured run's pbias
  has not been tried.
- drift and pnoise first read a 2 to 6 ns window, which holds only eight
  whole cycles, so the frequency reader refused them and the whole run gave
  no stretch figure. They now read 2 to 7 ns, ten cycles at 2.2 GHz.
- pnoise selected its noise spectrum as the plot named noise1. ngspice
  numbers plots by the analyses before them, so after the settling and
  measured runs that name was gone. It now takes the plot before the
  integrated one.
- The measured run did not start where the settling run had ended, and the
  gates were not the only cause. Runs of cover_off at typ, 0 C, codes 0,0,
  run directly in ngspice for 20 to 30 ns with every slow node written out
  and averaged over whole cycles, showed the frequency 1270 ppm above the
  same run's 24 to 29 ns reading in its first 5 ns, falling with a time
  constant near 3 ns. A longer settling run (16 ns against 8 ns) changed
  nothing. Presetting the gates and the bank nodes at their DC levels did
  not help either. The measured run started the tail's own nodes (the tail,
  the units' drains, the replica) at their DC levels, so the start stepped
  them and, through the units' drain capacitance, lifted the mirror's gate
  line by 2.7 mV, which then relaxed. Every AC-coupled node also jumped
  over the first cycles away from its preset: the PMOS gates' mean by about
  +10 mV, because their capacitance is not linear over the swing.
- Three intermediate fixes failed. Starting the tail's nodes at the
  settling run's means cut the gate line's jump to 0.7 mV but left the
  frequency 950 ppm high at first. A second pass that measured each node's
  jump over its first two cycles and took it out also moved the tail's own
  nodes by their jump, which sent them the wrong way, because those nodes
  follow within a cycle and are not set by their start. Without the tail's
  nodes preset, the gate line jumped by 3.3 mV in both passes and the
  correction could not keep up with its 3 ns recovery. A second pass of
  3 ns at a 5 ps step left the first window 108 ppm high.
- Two more passes of cover_off at typ, 0 C (signoff sim, the measured run read
  from 0 to 15 ns) set the gates' target. With the gates started at the
  second pass's own last gate mean instead of pbias, the first window read
  1060 ppm high, because the gates are still far from settled after 4 ns.
  With pbias as their target, typ at 0 C held within 30 ppm from 0.5 ns
  on, but typ at 70 C read 236 ppm high over 1 to 6 ns and fell with a
  time constant near 2.5 ns. Taking out the tank common mode's own jump
  in the second pass, and scaling the kick by the second pass's swing,
  brought typ at 70 C only to 203 ppm. The rest of that error has not been
  traced.
- What is taken: a first pass of 4 ns at a 6 ps step from the DC levels,
  and a second of 4 ns from its last cycles. The second pass's jumps come
  out of the slow nodes, each set to where it settles (the PMOS gates at
  pbias, the bank nodes at their DC level, an off plate at rest plus 0.67
  of the single-ended amplitude, the gate line and the buffers' self-bias
  at the last cycles); the tail's own nodes start at the last cycles; the
  kick is centred and sized from the second pass. The measured run then
  reads from 1 ns. drift at typ moved from 83.07 to 88.83 ppm/C, because
  the old early window at 0 C had read about 600 ppm high. make
  settle-check then put 7 of 12 window frequencies within 100 ppm, against
  9 of 12 with the earlier start: better at 0 C (typ -14 against +164 ppm),
  worse at 70 C (typ +200 against +131 ppm) and for track at slow (-142
  against -17 ppm). .ci/run on a clean clone took 124 CPU-minutes against
  177 before, because one oscillator run costs about 170 CPU-seconds in CI
  against about 300.

Drawn fine array
----------------

- The first drawing put 49 fF on bp, 27 fF of it to the rows, because each
  gate stub ran 0.27 um from the next row's wire (about 0.14 fF a unit). The
  rows now face each other gate side to gate side, which gave 36 fF.
- bp and bn coupled by 2.5 fF with their fingers 3 um apart, because the
  extraction counts sidewall coupling out to 8 um. A 1.5 um gap with a vss
  Metal2 shield between the p and n columns brought it to 0.41 fF.
- Each gate stub passing 0.18 um under its own drain contact added about
  0.04 fF a unit. Facing units of one side now share one gate contact on a
  poly bridge, which gave 30.7 fF on bp and 27.5 fF on bn.
- Running the row wires straight over the contacts shorted every dummy they
  crossed, because the PCell's contact metal reaches them. It was reverted.
- The first DRC run found a Metal2 area error on the b0 link track and ring
  contacts off the 5 nm grid. Both were moved.
- On the extracted array the unit steps 16 % less than on the schematic,
  because the extracted netlist sets the kit model's pre_layout switch to 0
  and drops its estimated parasitics, and each bank node carries about 30 fF
  of wiring. With the first cut's 181 fF shunt MIM, fine_span at slow read
  1.787 (`signoff sim signoff/haltank.toml span --corner slow`, extracted).
  The shunt MIM was cut to 9 um (123 fF), which raises the divider ratio
  from 0.51 to 0.58 and gives 2.281 at slow.

Drift
-----

- drift_running at typ (schematic, codes 64,64) puts the drift in the core.
  Its large-signal capacitance falls by 11.9 fF from 0 to 70 C, while every
  other block moves by less than 0.3 fF. The inductor's loss rises with
  temperature, the swing falls from 0.75 to 0.61 V differential peak, and
  the PMOS pair spends less of each cycle in triode. Three attempts were
  made on a branch, each with the drift bench at typ, slow and fast.
- Tail units of 56.25 uA (0.45 mA at code 4) with 290 fF of padding: 0.3,
  20.8 and 29.0 ppm/C at typ, slow and fast, but start-up at slow and 70 C
  took 21.1 ns, and the LO swing at slow fell to 90.0 % of vdd.
- Adding a 28 uA standby keeper that holds the tank common mode while en is
  low brought start-up at slow and 70 C back to 10.4 ns, and raised the
  disabled current from 127 to 153 uA.
- A larger buffer first stage (4.5/9 um behind 152 fF) with 288 fF of padding
  restored the swing (100.0 to 103.0 %) and gave 10.1, 26.8 and 15.7 ppm/C,
  with the track step at fast at 78.6 kHz.
- The three together meet the stretch row at every corner. They were not
  taken, because they change the tail current that amp[2:0] sets and what
  en low does, which the architecture fixes, and start-up, track at typ and
  slow and the phase noise were not run on the final combination. The drift
  stays a missed stretch row.

Operating point
---------------

- The three drift attempts were put together again on the present design:
  tail units of 56.25 uA (0.45 mA at code 4) with the core's replica at half
  a unit, a 28 uA keeper into the tail while en is low, the buffer's first
  stage at 4.5/9 um behind 152 fF, and 288 fF of padding. Each bench ran
  through `signoff sim signoff/haltank.toml BENCH --corner C` with the
  extracted fine array and the present start, before any tuning:

  ===================== ========== ========== ==========
  figure                typ        slow       fast
  ===================== ========== ========== ==========
  drift, ppm/C          -15.3      -42.3      +18.2
  track step, kHz       71.7       64.9       79.3
  all on, GHz (worse)   2.2294     2.1659     2.2993
  all off, GHz (worse)  2.6795     2.6291     2.7333
  start-up, ns (70 C)   7.78       11.78      5.31
  LO swing, % of vdd    103.2      102.3      100.1
  power, mW             1.109      0.822      1.713
  en low, uA            142.7      127.1      169.9
  tail margin, mV       327        150        505
  phase noise, dBc/Hz   -113.6     -115.3     -110.8
  buffer margin, deg    81.1       78.3       86.9
  buffer start, ns      4.85       5.26       4.01
  fine span             2.59       2.30       2.92
  ===================== ========== ========== ==========

  Every binding row held within its floor, but the drift missed its 40 ppm/C
  at slow, where the frequency now falls with temperature. The earlier start
  had read 26.8 ppm/C there. drift_running (its own 0.2 V kick, read over
  3 to 9 ns) split it: at slow the core gave +4.1 ppm/C, the buffers -4.2
  and the inductor's loss -41.0; at fast the core gave +49.2, the buffers
  -14.1 and the inductor -37.3. At 0.45 mA the slow corner's core hardly
  moves with temperature, so the inductor's own pull sets its drift.
- The drift at slow and fast was then run for each change alone (`signoff
  sim signoff/haltank.toml drift --corner slow`, and fast), the frequency's
  change from 0 to 70 C with its sign:

  ============================================== ========== ==========
  change from the combination                    slow       fast
  ============================================== ========== ==========
  none (0.45 mA)                                 -42.3      +18.2
  0.4 mA                                         -49.8      -1.8
  0.5 mA                                         -32.2      +35.4
  pbias near 0.1 V (rppd 14 um)                  -43.7      +22.4
  units at L = 1 um, 0.45 mA                     -40.2      +15.7
  units at L = 1 um, 0.5 mA                      -29.6      +32.3
  ============================================== ========== ==========

  The drift rises with the tail current at both corners, by about
  200 ppm/C per mA at slow and 340 at fast, so no current brings both to
  zero; the two meet at equal and opposite figures near 0.5 mA. At
  0.5 um the units ran 7.5 % more current at fast than at slow (54.0 and
  58.0 uA at 0 C, operating point), because a unit sits at 0.36 V of V_SD at
  slow and 0.73 V at fast against the diode's 0.6 V. At L = 1 um the spread is
  5 % (60.6 and 63.6 uA), which took 5 ppm/C off the gap between the two
  corners. The tail now runs 62.5 uA units at L = 1 um, 0.5 mA at code 4,
  with +0.2 ppm/C at typ.
- The first hop run at 0.5 mA (`make hop`, typ, extracted, hop at 6 ns)
  landed 7.64 fine steps above the frequency before the hop, against 2.46
  steps allowed with the model's new step error of 0.92 %, and took 34.2 ns
  to hold 40 ppm. The sweep bench at coarse 62 to 65 (fine 64) gave even
  steps of 3.440, 3.495 and 3.458 MHz, so the hop itself was not short. The
  frequency before the hop was still rising: at 64,64 and typ the sweep
  bench read over 24 to 29 ns gave 383 ppm above its 1 to 6 ns reading, and
  a run of the same deck to 30 ns with the slow nodes saved showed the
  frequency rising by 174 ppm from 4 to 26 ns at a flat swing, while the
  PMOS gates' cycle mean climbed from 61.9 to 65.3 mV towards pbias
  (66.3 mV) through their 22 kohm, and the off plates of bits 0 to 5 fell by
  8 mV. At 0.8 mA the same hop had held 40 ppm 4.9 ns after the hop, and
  its frequency before the hop read 41 ppm above the 1 to 6 ns window. The
  hop now waits until 36 ns, so the frequency
  before it is read after that mode has decayed. The start itself still
  sets the PMOS gates at pbias and does not take out their jump over the
  first cycles, which stays with the frequency settling item in
  signoff/pending.
- At 0.5 mA `make settle-check` found every window frequency low against the
  same run read over 24 to 29 ns: 200 to 250 ppm at 70 C and 230 to 580 ppm
  elsewhere, where at 0.8 mA seven of the twelve had held 100 ppm. The
  track steps still held within 0.33 %. The window reads lower at 0 C than
  at 70 C, so the drift row, read in the window, comes out more positive
  than the settled drift (doc/verification.rst, Simulation settings). The start is
  unchanged and the item stays in signoff/pending.
- With the keeper, signoff noted that the start-up bench's operating point
  at fast, 70 C converged only by ngspice's transient fallback. Without the
  keeper (its switch held off) and on the design at 0.8 mA it converged by
  gmin stepping. A .nodeset on the tail and the tank nodes lets gmin
  stepping converge, to the same node voltages to six digits as the
  fallback (doc/verification.rst, Simulation settings), so the bench keeps its start and
  the note stands.

Modes
-----

- The first cancellation of the enable kick hung MIMs of 15 to 30 fF a unit
  from the tail's gate line onto the run net. run comes from one small
  inverter, which also feeds the amplitude decode, so its edge stretched to
  about 2 ns and the amplitude units' switches closed up to 1.5 ns after the
  fixed units'. The fixed units' drains fell before any lift reached the
  gate line. At slow, 0 C the drop went from 38.4 to 21.7, 21.4 and 21.2 mV
  for 15, 23 and 30 fF a unit (the start-up deck of `signoff sim
  signoff/haltank.toml startup --corner slow` run directly in ngspice with
  the tail changed, not kept), so the size no longer mattered. Each unit
  group's MIM now has its own inverter driven from that group's switch gate
  net, and run keeps its own fast edge. 20 and 26 fF a unit bracketed the
  charge at typ, slow and fast (26 fF left the gate line up to 12 mV high
  at slow, 20 fF up to 12 mV low at fast), and 23 fF went in. In
  `signoff run signoff/haltank.toml` the peak drop is now 18 to 30 mV, and
  from 1 ns after enable the gate line stays within 2.2 to 8.1 mV of its
  standby level. Without the MIMs the direct runs at typ 27 C, slow 0 and
  70 C and fast 70 C gave a drop of 38 to 59 mV, and the gate line was 37 to
  49 mV low at 2 ns and still 14 to 19 mV low at 12 ns. The
  peak that remains lasts about 0.1 ns, while the units' drains fall ahead
  of the inverters' edge.
- The kick had been speeding the start. A lower gate line gives every unit
  more current for the first nanoseconds, and the cancellation takes that
  away. At slow, 70 C the start-up to 0.5 Vpp went from 6.7 to 10.4 ns, and
  at typ, 27 C from 3.3 to 5.1 ns (the same decks run directly in ngspice).
  That is still a quarter of the 40 ns row and inside the 20 ns floor kept
  for it, so the cancellation stays.
- The MIMs track the kick at typ only. `make settle-check` with them, from
  the start-up bench's earlier start (1 mV held by .ic, 110 uA in the
  inductor), gave 9.1 ns from enable to 40 ppm at typ, against 36.0 ns before, but 76.2 ns
  at slow and 53.8 ns at fast, against 49.2 and 33.0 ns. At slow the
  frequency starts 857 ppm low and at fast 434 ppm high, and both return
  with a time constant near 25 ns, the gate line's own. A MIM gives back a
  charge that follows vdd, while a unit's follows its overdrive, so the
  gate line is left 7 to 8 mV off at slow and fast (gate_late_mv). PMOS
  dummies of the units' length on the gate line, their source and drain on
  the same complements, invert at the units' own overdrive. In the start-up
  deck run directly in ngspice at typ 27 C, slow 0 and 70 C and fast 70 C
  (not kept), dummies of 30 % of a unit's width left the gate line 9.0 to
  12.5 mV low at 6 ns and dummies of 45 % 3.7 to 5.8 mV low, the same at
  every corner within 2.1 mV, where the MIMs of 20 and 26 fF a unit spread
  over 9 mV. About 55 % would bring every corner within about 1.5 mV by
  extrapolation. That change has not been run through signoff or
  `make settle-check`, and the MIMs stay until it is.
- The first lo run with the iref pin's compliance printed no figure:
  v(iref) was not in the bench's save list, so the operating point after the
  transient had no such vector and the run was void. The pin is now saved.

Model and its benches
---------------------

- In the two-run decks (track, drift) the second run started from the first
  run's scaled kick, not from the nominal 35 mV half kick. benches/osc_start.sp
  scales kick_half by alterparam after its second settling pass, and the
  .csparam kick_half is read again on every reset, so the second run's first
  pass began from the first run's final value. The two runs of the track
  bench did not start alike. The nominal kick is now kept in a vector before
  the first analysis and every run starts from it. The track step at typ
  (`signoff sim signoff/haltank.toml track --corner typ`, extracted) moved
  from 70.26 to 69.674 kHz (2.428357 and 2.419509 GHz), and the model
  bench's two separate runs at 64,0 and 64,127 now read the same 69.674 kHz.

- The first transistor run of the coarse hop from 63,110 to 64 (`make hop`,
  typ, extracted array) landed 11.2 fine steps above its frequency before the
  hop, against a limit of 4.5 steps, with the model's landing code, fine 60.
  The oscillator alone at each code pair (sweep bench read over 15 to 25 ns)
  gave the same, and landed at fine 72, so the hop's dynamics were not the
  cause. The sweep bench at coarse 62 to 65, fine 64, gave steps of 3.309,
  2.540 and 3.291 MHz: the single step from 63 to 64 was 23 % short, while
  the model's .ac steps are all 2.037 fF.
- The coarse bank alone did not show it. Driven by sinusoids at the tank's
  running level (0.385 V common mode, 0.367 V amplitude, 2.424 GHz), and
  again with the running tank's own harmonics up to the fifth, its
  large-signal capacitance stepped by 2.048 to 2.064 fF at 62 to 65 (a deck
  of the bank alone in ngspice at typ, not kept). drift_running at 62 to 65
  (`signoff sim signoff/haltank.toml drift_running --corner typ --at
  coarse=62,63,64,65`, 0 C, its own start) split the tank by block:
  the coarse bank stepped by 2.04 to 2.07 fF, and the core's running
  capacitance fell by 0.11, 0.72 and 0.10 fF. At 63 to 64 the core took back
  a third of the step.
- The cause was the bank's common-mode load. Each bit grounded its on plates
  through one 0.74 um device, whatever its size, so a unit of bit 0 was held
  more firmly than a unit of bit 6. benches/coarse_common.sp, the bank
  alone with a common-mode signal at twice the carrier, gave 1.0 to 1.8 fF
  and 0.05 mS a code, but -14 fF and -1.0 mS from 63 to 64. That load shapes the tank's
  common-mode second harmonic, and the core, which runs voltage-limited,
  turns a change of it into a change of its differential capacitance.
- The ground device now grows with the bit, 0.15 um a unit. The common-mode
  load then steps by 1.1 fF and 0.05 mS a code, 1.3 fF and 0.15 mS at 63 to
  64 (`signoff sim signoff/haltank.toml coarse_common --corner typ`), and
  the sweep bench gave 3.292, 3.353 and 3.261 MHz at 62 to 65. A
  ground device of 0.74 um a unit gave 3.297, 3.336 and 3.266 MHz. The
  smaller one was taken, because it adds less gate load on the drivers and
  less junction on off_k. They moved the frequency at 62 down by 0.043 and
  0.049 %.
- drift_running, which no row reads, had not run since every simulation
  moved to ngspice's KLU solver. Its .ic lines on the probed tank nodes need
  matrix entries that KLU cannot add, so its operating point and both
  transients aborted. The deck now switches to the sparse solver after every
  reset, because a reset restores the configuration's options.

Code search bench
-----------------

- The first runs of tb/code_search_tb.sv ended every search at 0,0 or
  127,127. The behavioural LO takes a new period only when the codes are
  known, and Icarus 13's $isunknown returned 1 for a concatenation whose
  bits were all known, so the LO never left its start frequency. The bench
  now counts unknown bits with $countbits(..., 1'bx, 1'bz).
- Two searches with the same inputs ended at 61,82 and 61,86 on the netlist
  (a 64-cycle window, 500 kHz a count). The LO's first half-period after a
  restart still ran at the previous codes' frequency, so the LO's phase
  differed and a count near a boundary moved by one. The bench now restarts
  the LO's phase once the search has set its first codes.

- With the tank of the 0.5 mA bias (c_fixed from 459.9 to 475.1 fF in
  tb/lo_table.svh), the case of a drift before the fine phase failed on the
  RTL and on the netlist: "coarse 56, not 63". The case had the coarse
  phase's landing for 2.44 GHz written in as 64, which held only for the
  earlier tank. It now keeps the code that the coarse phase left and
  expects one less.

Logic flow
----------

- With OpenROAD on all eight threads of this machine, the first `make flow`
  spent 22 s of wall time and some 140 CPU-seconds in each of its two global
  placement steps, for 8.6 CPU-minutes in all against a budget of about 9.
  global_placement alone on the floorplan of the 650 cells (an OpenROAD
  script on 2_floorplan.odb, not kept) took 0.45 CPU-seconds on one thread,
  1.0 on four and 130 on eight. The flow now runs on four threads
  (NUM_CORES in flow/config.mk). `signoff sim signoff/haltank.toml flow
  --corner typ` from an empty build/flow then took 2.5 minutes and 4.0
  CPU-minutes, and routed the same database.
- With CTS_BUF_DISTANCE at 100 um, the clock tree had no level between the
  ref_clk root buffer and its 16 leaf buffers, so the root drove 16 against
  the kit's fanout limit of 8 (6_finish.rpt). No row reads the fanout. At 50
  um the tree gained a level and the violation went, at a cost of 0.03 ns of
  setup slack at slow.
- The first `signoff sim` of the flow bench gave no figure, because the
  configuration loads build/haltank_model.osdi for every bench, a command
  bench too. `make model` comes first.
