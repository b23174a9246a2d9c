Records at typical
==================

These records run the whole oscillator on transistors at typ, with the
extracted fine array and every other block as a schematic, at 0.5 mA and
with the settled start of doc/verification.rst.

Code sweeps and start-up
------------------------

``make results`` runs the frequency against code and the start-up transient
at typ through ``signoff sim`` and writes doc/sweep_typ.csv,
doc/sweep_typ.png and doc/startup_typ.png. The record below was made with
the present start (two settling passes, read over 1 to 6 ns), with the sleep
switches and the enable kick's cancellation in.

- The coarse sweep (fine 64) runs from 2.6723 GHz at code 0 to 2.2298 GHz
  at 127.
- The fine sweep (coarse 64) runs from 2.4274 to 2.4183 GHz, monotonic, with
  77.2 kHz per code at the low end and 65.9 kHz at the high end as the
  divider ratio falls.
- All caps on started in 5.748 ns at 0 C and 9.819 ns at 70 C, from 1 mV
  across the tank with no current in the inductor (the start-up bench of
  doc/verification.rst).

``make results JOBS=3`` took 13.1 minutes and 34.0 CPU-minutes (user time)
on 8 cores shared with ``make settle-check JOBS=5``.

.. figure:: sweep_typ.png

   Frequency against code. ``make results``, typ, extracted.

.. figure:: startup_typ.png

   Start-up at typ, all caps on, 0 and 70 C. ``make results``, extracted.

Coarse hop
----------

Firmware moves coarse by one and then searches the fine code alone, and the
hop from 63 to 64 flips all seven coarse bits. benches/hop.sp starts the
oscillator settled at 63,110 and at 36 ns changes the codes to 64 and the
model's landing code, fine 60. That is the fine code at coarse 64 whose
model frequency is nearest that of 63,110 (``landing_fine`` in
tools/model.py, from model_sweep's parameters at typ). Every code pin steps
with a 50 ps edge through its 1 kohm, as the code sources of
benches/osc_pins.sp allow. The run goes on to 96 ns at the 1.5 ps step and
records the tank voltage, the code pins and both plates of bits 0 to 5. The
codes and the hop time are read back from the pins.

The code sources keep their DC level unless a deck sets hop_at, and
benches/osc_start.sp keeps the hop out of its settling passes. cover_off at
typ, 0 C wrote the same osc0.txt, byte for byte, before and after the code
sources gained the hop (2.653666 GHz). A hop at 2 ns, inside the 4 ns
settling passes, left the passes' readings and the run's crossings before
2 ns exactly as with the hop at 6 ns.

``make hop`` runs model_sweep and then the hop through ``signoff sim``, and
tools/hop.py writes doc/hop_typ.csv and doc/hop_typ.png. It reads the
frequency before the hop over the whole cycles of the last 3 ns before it.
The hop waits 36 ns because the run's frequency still rises after the start
as the PMOS gates return to pbias (doc/verification.rst, Simulation
settings). From 1 ns to the hop it reads 108 ppm below the last 3 ns, and a
hop at 6 ns, read over 3 to 6 ns, landed 7.64 steps high against a settled
frequency after it. The frequency after is the mean over the last 40
cycles. A fine step is the model's own at the landing code, 71.1 kHz, and
the landing must lie within 2 fine steps plus the model bench's step error
at typ (0.92 %) times the 50 codes moved.

The figures of ``make hop``, that is ``signoff sim signoff/haltank.toml hop
--corner typ --at fine_after=60`` (extracted fine array, other blocks
schematic), are in the hop table of doc/datasheet.rst (Enable, disable and
the coarse hop). The tank keeps running through the hop, with no missing or
runt half-cycle of tp - tn, and lands 0.27 fine steps from the frequency
before it. The buffered outputs do not: at lo_p the hop distorts
half-cycles at typ and drops half-cycles at slow (doc/datasheet.rst).

The seven coarse pins cross mid-level within 0.1 ps of each other, yet the
frequency rises by up to 1.07 % over the next cycles and comes back within
1 % after 0.9 ns and within 0.1 % after 1.3 ns. We read the excursion as the
time bit 6 takes to come on, as at 0.8 mA, where it was 1.9 %. Its plates
start at their off level, so its switches conduct weakly until the ground
devices have pulled the plates to 0 V. Bit 6's plates were not saved in the
run, so this is not traced node by node.

After the excursion the frequency dips to 272 ppm below its final value at
6.3 ns and returns over some 25 ns, as the hop's lift of the tank common
mode (0.345 to 0.360 V for 2 ns) reaches the PMOS gates, which recover
through their 22 kohm. At 0.8 mA the frequency held 40 ppm 4.9 ns after the
hop. The run took 794 s of measured transient on one thread, beside other
simulations.

The first run of the hop, on the bank before its ground devices grew with
the bit, landed 11.2 fine steps high (+340 ppm), with an excursion of 4.8 %
and 8.9 ns to 40 ppm. The oscillator alone at fixed codes showed that the
running step from 63 to 64 was 23 % short of its neighbours, although the
bank alone steps evenly at small and at large signal. doc/failures.rst gives
the cause, the bank's common-mode load, and the fix (doc/circuit.rst, Coarse
plate bias).

.. figure:: hop_typ.png

   The coarse hop 63,110 to 64,60 at typ. ``make hop``, extracted.
