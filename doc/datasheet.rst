haltank datasheet
=================

haltank is a free-running 2.4 GHz LC local oscillator, a hard IP on IHP
SG13G2 with sg13_lv devices, for a crystal-free IEEE 802.15.4 receiver. It
has no crystal and no PLL. A 7-bit coarse and a 7-bit fine capacitor code set
its frequency, and the code search beside it finds both codes by counting the
receiver's LO divider against a 2 MHz timing reference. Firmware then follows
temperature drift by stepping the fine code while the LO runs. The inductor
is placed outside the IP, on its tank pins, and a sleep pin turns every bias
branch off.

Block diagram
-------------

The code search (rtl/code_search.sv, hardened with the fine decoder as
rtl/haltank_logic.sv) sits on the receiver's side and drives the code pins
of the IP, cells/haltank.sp, drawn below it.

::

     ref_clk (2 MHz)   target[16:0]   start   fine_only   load, coarse_in, fine_in
          |                 |           |         |              |
     +----v-----------------v-----------v---------v--------------v----+
     | code_search                                                    |--> busy, done, count[16:0]
     | counts lo_div16 over 1024 ref_clk cycles, then sets coarse     |--> no_lo, above_range,
     | and then fine, one bit a window                                |    below_range
     +----^------------------------+--------------------+-------------+
          |                        | coarse[6:0]        | fine[6:0]
          | lo_div16               v                    v
          |                  coarse0..coarse6     fine0..fine6 of haltank
          |
     receiver's divider by 16 <-- LO driver <-- lo_p, lo_n of haltank

                         pd  en  iref  amp[2:0]
                          |   |    |      |
                +---------v---v----v------v--------------------+
                | haltank IP                                   |
                |  +--------------------+                      |
                |  | tail (PMOS mirror) |                      |
                |  +----+-----------+---+                      |
                |  tail |           | pbias                    |
                |  +----v-----------v---+      +-----------+   |
                |  | core (NMOS pair DC |--tp--| buffer p  |---+--> lo_p --> LO driver copy
                |  | cross-coupled, PMOS|--tn--| buffer n  |---+--> lo_n --> LO driver copy
                |  | gates AC-coupled)  |      +-----------+   |
                |  +---------+----------+                      |
     +--------+ |            | tp/tn                           |
     |inductor|==== tp, tn ==+------------+------------+       |
     | 6 nH,  | |  +---------v----+ +-----v-----+ +----v----+  |
     | Q = 10 | |  | coarse_bank  | | fine_bank | | padding |  |
     +--------+ |  | 127 MIM      | | decoder,  | | MIM     |  |
     outside    |  | units        | | array     | |         |  |
     the IP     |  +-------^------+ +-----^-----+ +---------+  |
                +----------|--------------|--------------------+
                           | coarse[6:0]  | fine[6:0]

lo_div16 comes from the receiver's divider. A prescaler inside the IP is
later work.

Pins
----

The last column gives the source or load that every testbench places on the
pin, which is what the figures in this datasheet were verified with.

.. list-table::
   :header-rows: 1
   :widths: 13 7 11 14 25 30

   * - Pin
     - Dir
     - Domain
     - Range
     - Function
     - Verified with
   * - vdd, vss
     - supply
     - supply
     - 1.08 to 1.32 V
     - 1.2 V nominal
     - an ideal source through 0.1 ohm (benches/osc_pins.sp)
   * - pd
     - in
     - 1.2 V logic
     - 0 or vdd
     - 1 puts the IP to sleep and overrides en. See Modes.
     - driven through 100 ohm with 50 ps edges
   * - en
     - in
     - 1.2 V logic
     - 0 or vdd
     - with pd low, 1 runs the core and the buffers. 0 opens the tail's
       series switches, turns on the keeper (half a tail unit into the
       tail) and powers the buffers down. The reference branch and the PMOS
       gate bias stay on.
     - driven through 100 ohm with 50 ps edges
   * - iref
     - in
     - analog
     - 50 uA sunk
     - reference current, sunk from the tail's diode. Open in sleep.
     - a 50 uA sink with 1 Mohm in parallel
   * - amp0..amp2
     - in
     - 1.2 V logic
     - 0 to 7. Code 0 fails to start at slow, 70 C, with every cap on.
     - tail current (4 + amp) x 62.5 uA, default code 4 (0.5 mA)
     - static levels through 1 kohm
   * - coarse0..coarse6
     - in
     - 1.2 V logic
     - 0 to 127
     - binary coarse code. A 1 switches capacitance in, so a higher code is
       a lower frequency.
     - driven through 1 kohm with 50 ps edges
   * - fine0..fine6
     - in
     - 1.2 V logic
     - 0 to 127
     - fine code. fine3..fine6 select 0 to 15 thermometer segments of 8
       units, fine0..fine2 the binary units. A higher code is a lower
       frequency.
     - driven through 1 kohm with 50 ps edges
   * - tp, tn
     - analog
     - tank
     - see Inductor
     - tank nodes, to the external inductor
     - cells/inductor.sp, 6 nH differential with 9.05 ohm series loss
       (Q = 10 at 2.4 GHz) and 20 fF winding capacitance
   * - lo_p, lo_n
     - out
     - 1.2 V logic
     - rail to rail, 2.2 to 2.7 GHz
     - buffered LO into the LO driver input
     - the LO driver copy of benches/lo_load.sp, a 2/4 um inverter into
       20 fF, on vdd_drv at the corner's supply

Codes may change while the LO runs, but a coarse hop can drop half-cycles
at lo_p and lo_n.

Modes
-----

.. include:: datasheet_modes.rst

The sleep current is the sleep_current row, the worse of every code and amp
pin low and all of them high with en high, with the reference source
stepped to zero and its 1 Mohm kept. The standby current is the
standby_current row of the lo bench, held to 192 uA at every corner. Run
power is the lo bench's power_mw, which the power row judges at typ only
and which the bench also prints at slow and fast. The wake time is the
wake_time row, and its slowest nodes are the off coarse plates at every
corner. The start-up time is the startup row. The start-up after a wake is
printed by the wake bench, which raises en 1.5 us after pd falls. Both
benches start the tank from 1 mV with no current in the inductor: a 20 ps
current pulse across the tank ends as en starts to rise, scaled by a first
short run to the corner's tank at the bench's codes (0.65 to 0.73 fC at
64,64, 0.76 to 0.86 fC at 127,127). Every figure is from
``signoff run signoff/haltank.toml``, extracted.

pd overrides en inside the IP, so the buffers, the tail's switches and the
keeper stay off in sleep whatever en does. A series switch opens the iref
pin, and the tail mirror's gate line is pulled to vdd. The receiver may stop
its reference in sleep, and every code and amp pin may sit at either level.

To wake the IP, start the reference, lower pd with en low, wait for the wake
time (at most 1 us at every corner), and then raise en. The LO then starts
as from standby.

With 50 uA sunk, the iref pin sits at 0.629 V at typ, 0.436 V
at slow and 0.831 V at fast (iref_pin_v of the lo bench at its
running operating point, ``signoff run signoff/haltank.toml``, extracted).
The reference sink must work down to that voltage.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Range
     - Note
   * - supply vdd
     - 1.08 to 1.32 V
     - 1.2 V at typ
   * - temperature
     - 0 to 70 C
     -
   * - iref
     - 50 uA
     - sunk from the iref pin
   * - amplitude code amp[2:0]
     - 0 to 7
     - default 4 (0.5 mA), the edge of current limiting. Every figure here
       is at code 4. Code 0 fails to start at slow, 70 C, with every cap on:
       in ``signoff sim signoff/haltank.toml startup --corner slow --at
       amp=0 --at temp=70`` (extracted) the 1 mV start decays and the tank
       never reaches 0.5 Vpp.
   * - coarse, fine
     - 0 to 127 each
     -

The frequency at fixed codes falls as vdd rises. The lo bench at 64,64 gave
2.363723 GHz at the slow corner (ss, 1.08 V, 0 C, wcs) and 2.35527 GHz at
the same process, temperature and passives at 1.32 V, and 2.489460 GHz at
the fast corner (ff, 1.32 V, 70 C, bcs) against 2.49632 GHz at 1.08 V:
-14,900 and -11,450 ppm per volt, about -1.1 to -1.5 % per volt. Holding a
channel within 40 ppm therefore needs vdd held to about 3 mV (2.7 to
3.5 mV) between tracking corrections. The corners are from ``signoff run
signoff/haltank.toml`` and the 1.32 and 1.08 V runs from ``make crossed``
(doc/crossed_corners.csv, crossings ss_wcs_cold_high and ff_bcs_hot_low, run
before the sleep switches), both extracted. The frequency also follows iref
through the tail current, so the reference must be held as steady; that
pulling has not been measured.

signoff runs every row at three corners, each tying process, supply,
temperature and passives together:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - MIM, resistor and HBT corner
   * - typ
     - tt
     - 1.2 V
     - 27 C (0 and 70 C where a row has both)
     - typical
   * - slow
     - ss
     - 1.08 V
     - 0 C (0 and 70 C where a row has both)
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 70 C (0 and 70 C where a row has both)
     - bcs

The crossings that these corners leave out (ss at 1.32 V, ff at 1.08 V, sf
and fs at both ends, the passives against the transistors) were run once
outside CI by ``make crossed``, and every row held there
(doc/crossed_corners.rst).

Inductor
--------

The receiver's inductor is placed on tp and tn, and every testbench models
it as cells/inductor.sp (6 nH differential, 9.05 ohm series loss, Q = 10 at
2.4 GHz, 20 fF winding capacitance). The table below, generated by
tools/inductor_window.py from the coverage rows of the last whole signoff
run, gives the inductance at the same Q, and the capacitance to ground per
pin that the inductor may add, for which both coverage rows still hold at
every locked corner.

.. include:: inductor_window.rst

The crossed corners leave about 1 % at each coverage end. The same
formulas on their worst figures in doc/crossed_corners.rst (all on
2.3270 GHz at ss, bcs, 1.08 V, 70 C and all off 2.5773 GHz at ff, wcs,
1.32 V, 0 C) narrow the window to 5.885 to 6.128 nH, with at most 27 fF to
ground per pin at 6 nH. Those crossings were run before the sleep switches
and have not been run again.

Results
-------

The table is generated from signoff's record of one whole
``signoff run signoff/haltank.toml``, and its first line names that run. Each
figure is the worst over the row's conditions at that corner, and over its
20 fixed-seed mismatch samples where the row has them. n/a marks a corner
at which the row is not judged, because the specification sets it at typ
only (power, the whole circuit's first proof, the logic and flow rows, the
project's model rows). The flow rows' figure is the worse of the routed
logic's slow and fast Liberty corners. The last column says what each
figure is read from:

- extracted: the whole circuit or the bank, with the fine array as its
  extracted netlist (capacitance only) and every other block as a schematic
  with junction areas and estimated wire loads. signoff itself reports these
  runs as on the schematic.
- schematic: no drawn block in the circuit.
- model: the Verilog-A model of model/haltank_model.va, with its parameters
  from bank runs at the same corner. model and extracted compares the two.
- RTL and gates: the Icarus testbench on the RTL and on the synthesised
  netlist.
- routed, slow and fast Liberty: the routed logic, timed with the kit's
  slow and fast Liberty.

.. include:: datasheet_results.rst

The stretch rows gate nothing. Both are met at every corner (see Tracking
for the drift).

Frequency and start-up at typ
-----------------------------

.. figure:: model_typ.png

   The model over the coarse range at fine 64 and over the fine range at
   coarse 0, 64 and 127, with the transistor points of doc/sweep_typ.csv.
   ``make datasheet``, typ, model with its parameters from bank runs on the
   extracted fine array. Transistor points from ``make results``, typ,
   extracted.

On transistors the coarse range runs from 2.6723 GHz at code 0 to
2.2298 GHz at 127 (fine 64), and the fine range at coarse 64 from 2.4274 to
2.4183 GHz, 77.2 kHz a code at the low end and 65.9 kHz at the high end
(``make results``, typ, extracted). The model reads 0.08 to 0.41 % low
over the coarse range.

.. figure:: model_dnl_typ.png

   Fine steps at coarse 64 in the sweep's mean LSB, without mismatch and for
   20 fixed-seed mismatch samples. ``make datasheet``, typ, model on the
   extracted fine array.

Over the 20 samples the steps lie between 0.766 and 1.258 LSB, both at
rollovers, and without mismatch between 0.925 and 1.082 LSB.

.. figure:: startup_typ.png

   Start-up with every cap on (codes 127,127), en raised at 1 ns from 1 mV
   across the tank with no current in the inductor, at 0 and 70 C.
   ``make results``, typ, extracted. The swing reaches 0.5 Vpp after 5.7 ns
   at 0 C and 9.8 ns at 70 C.

Enable, disable and the coarse hop
----------------------------------

After enable at codes 64,64, from the start-up bench's 1 mV start, the
frequency comes within 40 ppm of its final value (the mean of a 120 ns run's
last 40 cycles) as below. While en is low the keeper holds the tank's common
mode near its running level, and the kick that enable gives the tail
mirror's gate line is cancelled by a MIM from each unit group's switch-gate
complement. The cancellation tracks the kick to about 2 mV at typ but leaves
the gate line 7 to 8 mV off its level at slow and fast. 15 ns after enable
the frequency (a mean over 8 cycles) reads 237 ppm low at typ and returns
with a time constant near 14 ns, that of the PMOS gates' 22 kohm bias; at
slow it reads 1034 ppm low and at fast 255 ppm high, and both return with a
time constant near 22 ns. From ``make settle-check``
(doc/settle_check.csv), extracted, 120 ns runs at a 1.5 ps step; the
1000 ppm time is read cycle by cycle, and the movement is the change of the
mean frequency between the two 20 ns spans, from the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 1000 ppm
     - Within 40 ppm
     - Movement between 80 to 100 ns and 100 to 120 ns
   * - typ, 27 C
     - 6.1 ns
     - 38.3 ns
     - +2.1 ppm
   * - slow, 0 C
     - 16.5 ns
     - 80.8 ns
     - +25.4 ppm
   * - fast, 70 C
     - 6.8 ns
     - 50.9 ns
     - -3.3 ppm

A search started a few microseconds after enable does not see this
settling.

In standby the keeper feeds half a tail unit, about 31 uA, into the tail.
It holds the tail and the tank's common mode near their running levels, so
that the 0.5 mA tail starts the core at once. The standby current is given
under Modes.

A coarse hop flips all seven coarse bits at 63 to 64. The hop bench starts
the oscillator settled at 63,110, steps every code pin at 36 ns with a 50 ps
edge to 64 and the model's landing code (fine 60), and runs to 96 ns. From
``make hop``, that is
``signoff sim signoff/haltank.toml hop --corner typ --at fine_after=60``,
typ, extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - frequency before, 33 to 36 ns
     - 2.423858 GHz
     -
   * - frequency after, last 40 cycles
     - 2.423839 GHz
     -
   * - landing
     - -0.27 fine steps (-8 ppm)
     - within 2.46 steps
   * - largest excursion, 4-cycle mean
     - +1.07 % at 0.49 ns after the hop
     -
   * - from the hop until f holds within 40 ppm
     - 30.6 ns
     -
   * - largest half-period change between neighbours, tank (tp - tn)
     - 4.25 %, over 460 half-cycles
     - at most 10 %
   * - off plates of bits 0 to 5 within 10 mV of 0.672 V
     - 28.9 to 29.4 ns after the hop
     -
   * - highest off plate after the hop
     - 0.879 V
     - at most 1.5 V

.. figure:: hop_typ.png

   The coarse hop 63,110 to 64,60 at typ. ``make hop``, extracted.

The tank keeps running through the hop with no missing or runt half-cycle
(half periods of tp - tn). At lo_p the hop distorts half-cycles at typ and
drops half-cycles at slow, so a coarse hop belongs where the receiver does
not need the LO. A fine step here is the model's own at the landing code,
71.1 kHz. After the excursion the frequency dips to 272 ppm below its final
value and returns over some 25 ns, as the PMOS gates recover through their
22 kohm bias from the hop's lift of the tank common mode.

Code search
-----------

code_search counts lo_div16 over a window of 1024 reference cycles and
compares the count with target. It sets the codes by successive
approximation, coarse first with fine held at 64, then fine at the coarse
code found. In each window the bit under test is set, and it is cleared
again if the count is below target, because a higher code is a lower
frequency. The search therefore ends at the highest code whose count is
not below target. If fine ends below 32 or above 95, the search moves
coarse by one, so that fine comes back towards the middle, and searches
fine again, at most twice. Tracking then has room both ways. A last window
at the codes found gives count and the range bits. In fine-only mode coarse is kept, fine is searched
from 64, and there is no re-centring.

Interface
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 7 8 67

   * - Port
     - Dir
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - timing reference, 2 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released through a two-stage
       synchroniser in each clock domain. Codes reset to 64,64.
   * - lo_div16
     - in
     - 1
     - LO divided by 16 from the receiver's divider, up to 171 MHz
   * - start
     - in
     - 1
     - a rising edge starts a search when idle, and is ignored while busy
   * - fine_only
     - in
     - 1
     - 1 searches fine alone at the kept coarse code. Read at start.
   * - target
     - in
     - 17
     - the wanted count of lo_div16 periods in one window, f_LO / 16 x
       window. Held for the whole search.
   * - load
     - in
     - 1
     - when idle, loads coarse_in and fine_in into the codes. start takes
       priority in the same cycle.
   * - coarse_in, fine_in
     - in
     - 7 each
     - codes for load
   * - coarse, fine
     - out
     - 7 each
     - the codes, to the oscillator's pins
   * - busy
     - out
     - 1
     - a search runs
   * - done
     - out
     - 1
     - set at the end of every search, cleared by the next start
   * - no_lo
     - out
     - 1
     - a window counted below half of the count at 2.2 GHz, or the LO did
       not answer. The search stops there.
   * - above_range
     - out
     - 1
     - target above the range. Codes 0,0 (fine-only: fine 0 at the kept
       coarse) are still too slow.
   * - below_range
     - out
     - 1
     - target below the range. Codes 127,127 (fine-only: fine 127) are
       still too fast.
   * - count
     - out
     - 17
     - the last window's count

Inputs other than the clocks and reset are synchronous to ref_clk. A higher
code is more capacitance, so a lower frequency. rtl/haltank_logic.sv, the
hardened top of the logic, adds the fine decoder and puts out segment[14:0],
the thermometer code of fine[6:3] (segment i is on when fine[6:3] > i),
beside the binary codes.

The module's parameters and the threshold derived from them:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - WINDOW
     - 1024
     - reference cycles a count window
   * - SETTLE
     - 1
     - reference cycles from a code change to the window (500 ns)
   * - ACK_TIMEOUT
     - 8
     - reference cycles that the LO counter has to answer after a window
   * - REF_HZ
     - 2.0e6
     - reference frequency, used for the no_lo threshold
   * - NO_LO_COUNT (local)
     - 35200
     - half of the count at 2.2 GHz

Timing
~~~~~~

At 2 MHz a window is 512 us, so one count is 16 / 512 us = 31.25 kHz of LO
(12.8 ppm at 2.44 GHz), about half a fine step. The target for an LO
frequency f is f / 16 x 512 us, for example 78080 at 2.44 GHz. The window
crosses into the lo_div16 domain through two stages and the counter's answer
comes back through two, so a window takes 1029 reference cycles (514.5 us):
1 to settle, 1024 counting, about 3 to read the count once the counter has
stopped, and 1 to decide.

.. list-table::
   :header-rows: 1

   * - Search
     - Windows
     - Time at 2 MHz
   * - full, no re-centring
     - 7 coarse, 7 fine, 1 final (15)
     - 7.7 ms
   * - full, one re-centring
     - 22
     - 11.3 ms
   * - full, two re-centrings
     - 29
     - 14.9 ms
   * - fine-only
     - 7 fine, 1 final (8)
     - 4.1 ms

A search that meets no_lo ends at that window with done set and the codes
where it stopped.

The search does not yet guard against a reference that stops inside a
window (doc/design_review.rst, cases D4 and N5). A stop of a few hundred
microseconds can end the search at wrong codes with no status bit set, and
a reference that never returns leaves done low. Firmware must keep the
reference running through a search and give up on a search that has not
raised done within 14.9 ms.

Firmware sequence
~~~~~~~~~~~~~~~~~

1. Hold rst_n low, then release it with ref_clk running. Wake the IP as
   given under Modes (reference on, pd low with en low, the wake time, then
   en high), and give the LO a few microseconds before the first search.
2. Set target for the channel and fine_only to 0, and raise start.
3. Wait for done, then read the status. no_lo means that the LO or the
   divider is not running (check pd, en and the divider, then search again).
   above_range or below_range means that the channel is outside the
   oscillator's range at this temperature and corner.
4. With no status bit set, the codes are in place and fine lies in 32 to 95
   (except at coarse 0 or 127). count - target gives the residual error in
   counts of 31.25 kHz.
5. Keep target constant while busy, and never start a search while the
   receiver needs the LO, because the codes move through the whole range
   during a search.

Tracking
--------

At fixed codes the frequency falls with temperature at slow and rises at
fast, so a warming die needs a lower fine code at slow and a higher one at
fast. The drift row, at coarse 64 and fine 64 (stretch, extracted), reads
+0.2 ppm/C at typ, -29.6 at slow and +32.3 at fast, within its 40 ppm/C at
every corner. The core runs at the edge of current limiting (0.5 mA at
amplitude code 4), where its share of the drift, which rises with the tail
current, roughly balances the inductor's loss, which pulls the frequency
down by about 40 ppm/C. The drift bench runs the corner's process and
supply at 0 and at 70 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 70 C
     - Drift
   * - typ
     - 2.4208 GHz
     - 2.4209 GHz
     - +0.2 ppm/C
   * - slow
     - 2.3636 GHz
     - 2.3587 GHz
     - -29.6 ppm/C
   * - fast
     - 2.4837 GHz
     - 2.4893 GHz
     - +32.3 ppm/C

Each line is ``signoff sim signoff/haltank.toml drift --corner C`` on the
present design, extracted, which gave the signoff run's drift to the digit
shown. The bench reads each frequency over 1 to 6 ns of its run, where the
oscillator is still settling by a few hundred ppm, more at 0 C than at
70 C. Read over 24 to 29 ns (``--at read_from=24n --at run_stop=29n``) the
drift is -5.9 ppm/C at typ, -35.3 at slow and +26.4 at fast, so a settled
LO drifts by about 6 ppm/C less than the table gives, and still within
40 ppm/C at every corner. The drift was not measured at other codes.

Between searches firmware follows the drift with load, one fine code at a
time, with coarse_in at the present coarse code. The error can come from
the receiver's own frequency offset, or from the count of a fine-only
search when the LO is free. A fine step is 26 to 32 ppm, so the drift takes
about one step a degree at slow and fast and almost none at typ. The search
leaves fine anywhere in 32 to 95, so only 32 codes are sure to remain in
the drift's direction. The table gives how far the LO moves over the whole 0 to
70 C and how far the temperature can move before a coarse hop is needed,
with 32 codes times the mean track step over the drift. Steps are the
track row's mean over the fine range at coarse 64 (extracted), and ppm are
of 2.44 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Track step
     - 32 codes
     - Drift
     - LO move, 0 to 70 C
     - Span with no hop
   * - typ
     - 71.51 kHz
     - 2.29 MHz, 938 ppm
     - +0.2 ppm/C (0.01 codes/C)
     - 16 ppm, 0.04 MHz, 1 code
     - all of 0 to 70 C
   * - slow
     - 64.27 kHz
     - 2.06 MHz, 843 ppm
     - -29.6 ppm/C (1.1 codes/C)
     - 2070 ppm, 5.1 MHz, 79 codes
     - 28.5 C
   * - fast
     - 78.81 kHz
     - 2.52 MHz, 1034 ppm
     - +32.3 ppm/C (1.0 codes/C)
     - 2260 ppm, 5.5 MHz, 70 codes
     - 32.0 C

At typ the LO stays within one fine code from 0 to 70 C. At slow and fast
the whole range moves it by 70 to 79 codes, more than the 32 that are sure
to remain, so a die that warms or cools through most of the range needs a
coarse hop. A hop is worth about 50 fine codes at coarse 64 (the hop record
moved fine from 110 to 60), so after one hop at least 82 codes lie in the
drift's direction, and with the table's drift one hop is enough from 0 to
70 C at every corner. The settled drift at slow, 35.3 ppm/C (1.34 codes/C,
94 codes over the range), can take a second hop near 61 C when a search at
0 C left fine at 32. Firmware keeps the hop in its sequence in every case.

The drift's sign differs between corners (the frequency falls with
temperature at slow and rises at fast), so firmware follows the code and
not the temperature. When fine reaches an end, firmware hops:

1. Load coarse plus one when fine has reached 127 (the LO must still slow
   down), or coarse minus one when fine has reached 0 (it must still speed
   up), with fine_in at the landing code (about 50 codes back from the end
   at coarse 64, or the model's landing code). In the hop record (63 to 64 at
   typ) the tank kept running, landed 0.27 fine steps from where it started
   and held 40 ppm 30.6 ns later.
2. Start a fine-only search with the channel's target when the LO is free.
   It keeps coarse and searches fine from 64, 8 windows or 4.1 ms, and the
   LO moves over the fine range meanwhile.
3. If above_range is set, fine 0 is still too slow at this coarse code, so
   load coarse minus one and search fine-only again. If below_range is set,
   fine 127 is still too fast, so load coarse plus one and search again. At
   coarse 0 or 127 with a range bit set the channel is out of range, and a
   full search decides.
4. With no status bit set, tracking goes on from the new fine code.

The model
---------

model/haltank_model.va is a resonator with the inductor's series branch, a
linear tank capacitance (c_fixed plus the two banks' capacitance at the
code) and a saturating negative conductance, -i_max tanh(v / v_k).
tools/model.py takes every parameter from .ac and operating-point runs at
the bench's own corner and fits nothing to a transient. The model therefore
leaves out:

- noise of every kind. The phase noise row is a Leeson estimate on the
  transistors.
- supply and bias dynamics. i_max and v_k are fixed at the operating point,
  and pd, en, iref, amp and start-up are not modelled.
- the common mode and the coarse plates. The model has one differential
  port, so the off plates' pumping after enable or a hop, and the hop's
  1.07 % excursion, are not in it.
- the running core's large-signal capacitance. The frequency comes from the
  linear tank with the inductor's pull (and the few hundred ppm of the
  limiting's harmonics). At 0.5 mA the running core is a little lighter
  than at its operating point, so the model reads low.
- temperature inside the model, except through the inductor's series R
  (tc1 3.9e-3). The other parameters are taken at the corner's own
  temperature, but at the operating point, where the core changes by only
  2.7 fF from 0 to 70 C. The running core's share of the drift is
  therefore absent.
- the buffers and the LO outputs, and the power.
- code changes in time. A code is an instance parameter, set for each run.

Its measured errors are below. The step error is the model's mean track
step at coarse 64 against the transistors', row model_step (model bench,
model and extracted). The frequency errors along the coarse range are from
doc/model_typ.png (``make datasheet`` against ``make results``, typ, fine 64).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - step error at coarse 64
     - 0.92 %
     - 0.94 %
     - 0.73 %
   * - frequency error at 64,0
     - -0.38 %
     - -0.59 %
     - -0.32 %
   * - frequency error at coarse 0, 64 and 127 (fine 64)
     - -0.07, -0.38, -0.40 %
     - not run
     - not run

The model's step comes out 0.7 to 0.9 % low and its frequency 0.3 to 0.6 %
low. At 0.8 mA, where the running core carried about 11 fF more than at its
operating point, the model read 0.2 to 0.8 % high and its step 4 to 6 %
high.

Area
----

Only the fine array is drawn so far. It is 34.7 by 53.3 um (1852 um2) and
passes the kit's DRC deck and LVS against cells/fine_array.sp in
``signoff run signoff/fine_array.toml``, which also extracts it for every
oscillator bench. The core, the tail, the buffers, both banks' MIMs and
switches and the padding MIM are schematics, and the fine bank's decoder is
a netlist of kit cells, so the area of the whole IP is not known yet.

The code search and the fine decoder, routed beside the IP by ``make flow``,
take a core of 155.5 by 151.2 um at 49.6 % utilisation (``signoff sim
signoff/haltank.toml flow --corner typ``, doc/code_search.rst).

.. figure:: fine_array.png

   The drawn fine array, 34.7 by 53.3 um, from layout/fine_array.py
   (``make layout-png``).
