Code search and logic flow
==========================

rtl/code_search.sv sets both codes at start-up by counting the LO divided by
16 (lo_div16, from the receiver's divider) over a window of 1024 cycles of a
2 MHz timing reference, 512 us, so one count is worth 31.25 kHz of LO, under
half a fine step. It settles coarse from the MSB down with fine at 64, then
fine, and moves coarse by one (at most twice) if fine ends outside 32 to 95,
so that tracking has room both ways. A last window at the codes found gives
the count and the status. A full search takes 15 to 29 windows (7.7 to
14.9 ms) and a fine-only search, which keeps coarse, 8 windows (4.1 ms).

done always rises. The status bits are:

- no_lo, when a window counts below half of the count at 2.2 GHz or the LO
  does not answer
- above_range, when codes 0,0 (fine-only: fine 0 at the kept coarse) are
  still too slow
- below_range, when 127,127 (fine-only: fine 127) are still too fast

The window crosses into the lo_div16 domain through two stages, and the
count is read only once the close has come back through two more, so the
counter is still when read. rtl/haltank_logic.sv adds the fine decoder, and
doc/datasheet.rst gives the ports and the firmware sequence.

The search has no guard yet against a reference that stops inside a window,
and the IP does not yet divide its own LO for it. Both are later work
(doc/design_review.rst, cases D3, D4 and N5).

Search bench
------------

tb/code_search_tb.sv checks the search in Icarus around a behavioural LO
whose frequency at each code follows the model's equation with the model's
parameters from model_sweep at typ (tb/lo_table.svh, written by
``make lo-table`` with tools/lo_table.py). The LO's edges are placed at
absolute times kept in real arithmetic with a 1 fs precision, because one
fine step moves the half-period of lo_div16 by only about 0.1 ps.

``make logic`` runs the bench on the RTL in three parts and on the
synthesised netlist of kit cells, beside the fine decoder's bench
(tb/fine_decoder_tb.sv) on both.
The netlist counts over a 64-cycle window (the same logic, 500 kHz a count)
to keep the gate-level run short. Every case passes on both:

.. list-table::
   :header-rows: 1

   * - Case
     - RTL, full window
   * - targets at 2.40, 2.42, 2.43, 2.44, 2.45, 2.46 and 2.48 GHz
     - each within one fine step of the target's code, fine in 32 to 95
   * - targets near coarse 0 and 127
     - 0,20 and 127,111
   * - targets above all off and below all on
     - 0,0 with above_range, 127,127 with below_range
   * - fine-only at coarse 64, target above fine 0 or below fine 127
     - 64,0 with above_range, 64,127 with below_range
   * - load 63,110, then 64, then a fine-only search to the frequency before
     - 64,60, one code from the ideal 59 and the model's landing code
   * - a second start and a load while busy
     - the same codes, count and duration as without them
   * - an LO that slows by 3.5 MHz during the search
     - 63,70, through the branch that moves coarse down
   * - reset in the second window
     - reset values, no unknown output, then a search that lands
   * - LO held from reset, LO stopped mid-window, LO at 1 GHz
     - no_lo
   * - every window at least 20 ns after a code change
     - held (RTL only)

On the netlist the landings are judged against its coarser count.
``make logic`` takes about 50 s and 2.8 CPU-minutes on 8 cores. The planted
fault tests/faults/range_bits_coarse_only.patch sets the range bits only at
codes 0,0 and 127,127, as if every search moved coarse, and logic_bench must
miss with it. The two fine-only range cases then fail on the RTL and on the
netlist.

Logic flow
----------

``make flow`` takes rtl/haltank_logic.sv (the search and the fine decoder)
through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME) into
build/flow, with flow/config.mk and flow/constraint.sdc. It repairs at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and the SDC
derates every delay by 5 % (0.95 early, 1.05 late). ref_clk runs at 500 ns
and lo_div16 at 5.85 ns, the LO divided by 16 at 2.73 GHz, the fastest
all-off frequency. The two clocks are asynchronous.

The flow bench (tools/flow.py) runs the flow and then times 6_final.odb with
each corner's Liberty loaded alone and the flow's SPEF, because the stock
reports mix the two corners. From ``signoff sim signoff/haltank.toml flow
--corner typ``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 2.786 ns (the 17-bit LO counter)
     - 4.566 ns
   * - worst hold slack
     - 0.273 ns
     - 0.104 ns

The routed block has no routing or antenna violation (5_2_route.json), and
792 cells without fill, 90 of them flip-flops, on a core of 155.5 by
151.2 um at 49.6 % utilisation. The flow took 2.5 minutes and 4 CPU-minutes
from an empty build/flow, on four threads. doc/haltank_logic.png is drawn
from 6_final.gds by ``make flow-png``.

.. figure:: haltank_logic.png

   The routed code search and fine decoder. ``make flow-png``.
