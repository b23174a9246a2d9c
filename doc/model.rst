Model
=====

model/haltank_model.va is a Verilog-A resonator for OpenVAF, which
``make model`` compiles to build/haltank_model.osdi and signoff/haltank.toml
loads into every simulation. It has the inductor's series branch, a linear
tank capacitance and a saturating negative conductance across the tank:

- v(tp, tn) drives L = 6 nH in series with R(T) = 9.05 ohm (1 + 3.9e-3
  (T - 27 C)), the values of cells/inductor.sp.
- i = d/dt((C_fixed + C_coarse + C_fine) v).
- i = -I_max tanh(v / V_k).

C_coarse and C_fine are instance parameters, set for each code, and every
construct is continuous-time. The steady state follows omega squared =
1/(L C) - (R/L) squared, less a few hundred ppm that the limiting's
harmonics take (the Groszkowski shift), which is nearly the same at every
code.

Parameters
----------

tools/model.py takes every parameter from runs at the bench's own corner,
through signoff's header and netlist, and fits nothing to a transient.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Run
   * - C_coarse per code
     - benches/model_coarse.sp: .ac at 2.4 GHz of the coarse bank alone at
       each of its 128 codes, at its operating point
   * - C_fine per code
     - benches/model_fine.sp: the same for the fine bank with its decoder
       and extracted array
   * - C_fixed, net conductance
     - benches/model_fixed.sp: .ac of the whole top level at 64,64 with a
       test current across the tank, less the inductor's series branch and
       both banks at 64,64
   * - I_max
     - the tail current at the same operating point, through a 0 V ammeter
       in the tail
   * - V_k
     - I_max over the net negative conductance

The top level of the C_fixed run is cells/haltank.sp with two lines added,
the test current and the ammeter, which tools/model.py writes into the run
folder, so that run always holds what the top level holds. The model itself
is run as a transient, one run a code pair, and its frequency is read by
tools/freq.py as the transistors' is. One settling run finds the model's
amplitude, and every code then starts at that amplitude and is read over 5
to 15 ns at a 1 ps step.

Model bench
-----------

The model bench runs the transistors at 64,0 and 64,127 with the settled
start of the oscillator benches, side by side, and the model at the same
codes. Each line is one ``signoff sim signoff/haltank.toml model --corner
C`` (extracted fine array, other blocks schematic), as the whole ``signoff
run signoff/haltank.toml`` ran it with the sleep switches.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_fixed
     - Net conductance
     - I_max
     - V_k
     - Model at 64,0
     - Transistors at 64,0
     - Model step
     - Transistors' step
   * - typ
     - 475.09 fF
     - -2.594 mS
     - 0.500 mA
     - 0.193 V
     - 2.4180 GHz
     - 2.4274 GHz
     - 70.855 kHz
     - 71.518 kHz
   * - slow
     - 496.03 fF
     - -2.874 mS
     - 0.484 mA
     - 0.169 V
     - 2.3539 GHz
     - 2.3680 GHz
     - 63.672 kHz
     - 64.286 kHz
   * - fast
     - 454.20 fF
     - -2.277 mS
     - 0.510 mA
     - 0.224 V
     - 2.4865 GHz
     - 2.4947 GHz
     - 78.236 kHz
     - 78.818 kHz

The step error is the model_step row of the results. At 0.5 mA the model
reads 0.33 to 0.59 % low in frequency and 0.7 to 1.0 % low in step, within the 10 % of model_step at every corner. Both errors
come from taking the blocks at their operating point. At 0.8 mA the running
core carried about 11 fF more than at its operating point, and the model
read 0.22 to 0.85 % high in frequency and 4.3 to 5.9 % high in step. At the
edge of current limiting the running core no longer carries that excess,
and the model's operating-point tank comes out a little heavier than the
running one. Each bench run takes about 1.8 minutes and 3 CPU-minutes, most
of it the two transistor transients.

Model sweep
-----------

The model_sweep bench runs the same parameter runs and the model alone over
the whole coarse range at fine 64, the whole fine range at coarse 64, and
codes 0,0 and 127,127, at typ. It takes about a minute. Four rows of the
project's own judge the model with it, because the code search takes its
constants from the model:

- all on at most 2.35 GHz
- all off at least 2.55 GHz
- the mean track step at most 90 kHz
- every coarse step above zero

The four figures are the model rows of the generated results table
(doc/datasheet_results.rst). The same run gave a largest coarse step at
fine 64 of 4.658 MHz.

The model's fine steps at coarse 64 run from 65.5 to 76.7 kHz and its
rollovers from 0.932 to 1.072 LSB, as the bank's own .ac gives them
(``make datasheet``, typ).

The run also checks the planted fault
tests/faults/coarse_bit6_on_bit5_driver.patch, which wires coarse bit 6's
switch gate to bit 5's driver. Bit 6 then switches with bit 5, the step
from 63 to 64 reverses, and model_coarse_step must miss (it read
-217.2 MHz at typ on a patched copy). model_step cannot see such a slip,
because the model's bank runs and its transistor runs read the same
netlist.

Model datasheet at typical
--------------------------

``make datasheet`` runs the resonator through the model_datasheet bench at
typ, once without mismatch and once for each of 20 fixed-seed mismatch
samples (seeds 1 to 20). Each run takes the model's parameters from .ac runs
of both banks at every code and of the tank less its banks, with the
extracted fine array, and reads every frequency from the model's own
transient over 5 to 15 ns. The nominal run sweeps the coarse range at fine
64 and the fine range at coarse 0, 64 and 127. A mismatch sample sweeps the
fine range at coarse 64, and each of its 127 steps is given in the sweep's
mean LSB. The bench has no row.

``make datasheet`` writes doc/model_sweep_typ.csv, doc/model_dnl_typ.csv,
doc/model_typ.png and doc/model_dnl_typ.png. ``python3 tools/datasheet.py
--reread`` rewrites them from the runs in build/datasheet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model at typ
   * - coarse range at fine 64
     - 2.6702 GHz (code 0) to 2.2208 GHz (code 127)
   * - coarse step at fine 64
     - 2.709 to 4.658 MHz
   * - mean fine step at coarse 0, 64 and 127
     - 95.7, 70.9 and 55.4 kHz
   * - fine step at coarse 64, no mismatch
     - 0.925 to 1.082 LSB, rollovers 0.932 to 1.072 LSB
   * - fine step at coarse 64, 20 mismatch samples
     - 0.766 LSB (seed 6) to 1.258 LSB (seed 9), both at rollovers

Both extremes over the 20 samples are rollover steps, and they lie close to
those of fine_dnl at typ (0.771 and 1.251 LSB), which draws the same seeds.
Within single samples the smallest or largest step often falls inside a
segment instead. Without mismatch the step falls steadily from 1.08 to
0.93 LSB across the fine range, as does the fine bank's own capacitance
step.

doc/model_typ.png also carries the transistor points of doc/sweep_typ.csv,
the ``make results`` record (doc/records_typ.rst). At 0.5 mA the model reads
low: 2.1 MHz (0.08 %) at coarse 0, 9.4 MHz (0.39 %) at coarse 64 and
9.0 MHz (0.41 %) at coarse 127, all at fine 64. Its mean fine step at
coarse 64 is 70.9 kHz against the transistors' 71.5 kHz.

The figures above are from ``make datasheet JOBS=5`` on the design with the
sleep switches, which took 10.0 minutes and 42.4 CPU-minutes (user time)
beside ``make settle-check``. Alone it took 2.5 minutes and 17.2
CPU-minutes at 0.8 mA, with the nominal run beside the samples on 7 of the
8 cores.

.. figure:: model_typ.png

   Model sweeps at typ. ``make datasheet``, model with its parameters from
   bank runs on the extracted fine array, with the transistor points of
   ``make results`` (typ, extracted).

.. figure:: model_dnl_typ.png

   Model fine steps at coarse 64, without mismatch and over 20 mismatch
   samples. ``make datasheet``, typ.
