# haltank

haltank is a free-running 2.4 GHz LC local oscillator for a crystal-free IEEE 802.15.4 receiver, built as hard IP on IHP SG13G2 with sg13_lv devices (1.2 V, 1.08 to 1.32 V, 0 to 70 C). It has no crystal and no PLL. A 7-bit coarse and a 7-bit fine capacitor code set its frequency. The code search beside the IP finds both codes against a 2 MHz timing reference, and firmware then steps the fine code to follow drift while the LO runs. The fine bank's track step is at most 90 kHz, so a channel can be held within ±40 ppm.

The fine bank's 127 units per side are separate devices, and its upper four bits select thermometer segments of 8 units. Every rollover of the binary part into the next segment then compares 8 equal units with 7 instead of 64 with 63, which keeps tracking free of gaps and reversals. The 6 nH inductor sits outside the IP, on the tank pins tp and tn.

## Block diagram

```
                     pd  en  iref  amp[2:0]
                      |   |    |      |
            +---------v---v----v------v--------------------+
            | haltank IP                                   |
            |  +--------------------+                      |
            |  | tail (PMOS mirror) |                      |
            |  +----+-----------+---+                      |
            |  tail |           | pbias                    |
            |  +----v-----------v---+      +-----------+   |
            |  | core (NMOS pair DC |--tp--| buffer p  |---+--> lo_p --> LO driver
            |  | cross-coupled, PMOS|--tn--| buffer n  |---+--> lo_n --> LO driver
            |  | gates AC-coupled)  |      +-----------+   |
            |  +---------+----------+                      |
 +--------+ |            | tp/tn                           |
 |inductor|==== tp, tn ==+------------+------------+       |    +-----------------+
 | 6 nH,  | |  +---------v----+ +-----v-----+ +----v----+  |    | code_search     |<-- ref_clk (2 MHz)
 | Q = 10 | |  | coarse_bank  | | fine_bank | | padding |  |    | routed logic,   |<-- lo_div16
 +--------+ |  | 127 MIM      | | decoder,  | | MIM     |  |    | with the fine   |<-- target, start, ...
 outside    |  | units        | | array     | |         |  |    | decoder         |--> done, status, count
 the IP     |  +-------^------+ +-----^-----+ +---------+  |    +---+--------+----+
            |          |              |                    |        |        |
            |          |              +------------ fine[6:0] ------|--------+
            |          +------------------------- coarse[6:0] ------+
            +----------------------------------------------+
```

lo_div16 comes from the receiver's divider. A prescaler inside the IP is later work.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| pd | in | 1 puts the IP to sleep and overrides en. Every bias branch is off and the iref pin is open. |
| en | in | with pd low, 1 runs the core and the buffers and 0 is standby |
| iref | in | 50 uA reference, sunk from the tail's diode. It may stop in sleep. |
| amp0..amp2 | in | tail current (4 + amp) x 62.5 uA, default code 4 (0.5 mA). Code 0 fails to start at slow, 70 C, with every cap on. |
| coarse0..coarse6 | in | binary. A 1 switches capacitance in, so a higher code is a lower frequency. |
| fine0..fine6 | in | fine3..fine6 select 0 to 15 segments of 8 units, fine0..fine2 the binary units |
| tp, tn | analog | tank nodes, to the external inductor (6 nH differential, Q = 10 at 2.4 GHz) |
| lo_p, lo_n | out | buffered LO, rail to rail into the LO driver input |

Codes may change while the LO runs, but a coarse hop can drop half-cycles at lo_p and lo_n. Every code and amp pin may sit at either level in sleep.

| pd | en | mode | what runs |
|---|---|---|---|
| 1 | any | sleep | nothing |
| 0 | 0 | standby | reference, pbias replica, keeper, bank dividers, rest follower |
| 0 | 1 | run | everything, at the amp code |

From sleep, lower pd with the reference running, wait for the wake time (at most 1 us), then raise en. doc/datasheet.rst gives the currents, the pin loads and the code search's interface.

## Results

The table comes from one `signoff run signoff/haltank.toml` over typ (tt, 1.2 V, 27 C unless a temperature is given), slow (ss, 1.08 V, 0 C, wcs) and fast (ff, 1.32 V, 70 C, bcs). The last column says what each figure is read from: extracted (the fine array extracted, every other block a schematic), schematic (no drawn block), model (the Verilog-A model), RTL and gates, or routed. Own rows are the project's, not the specification's.

| row | limit | typical | worst corner | bench | from |
|---|---|---|---|---|---|
| coverage, all caps on | at most 2.35 GHz | 2.2276 GHz (0 C), 2.2216 GHz (70 C) | 2.2966 GHz, fast 0 C | cover_on | extracted |
| coverage, all caps off | at least 2.55 GHz | 2.6725 GHz (0 C), 2.6829 GHz (70 C) | 2.6220 GHz, slow 0 C | cover_off | extracted |
| mean track step at coarse 64 | at most 90 kHz | 71.52 kHz | 78.82 kHz, fast | track | extracted |
| rollover step, smallest (20 mismatch samples a corner) | at least 0.5 LSB | 0.771 LSB | 0.762 LSB, fast | fine_dnl | extracted |
| rollover step, largest (20 mismatch samples a corner) | at most 1.5 LSB | 1.251 LSB | 1.264 LSB, fast | fine_dnl | extracted |
| fine full scale over largest coarse step | at least 2 | 2.59 | 2.30, slow | span | extracted |
| start-up to 0.5 Vpp, all caps on | at most 40 ns | 5.7 ns (0 C), 9.8 ns (70 C) | 12.9 ns, slow 70 C | startup | extracted |
| power at 64,64 | at most 4.6 mW | 1.17 mW | | lo | extracted |
| LO swing at the driver input | at least 95 % of vdd | 103 % | | lo | extracted |
| LO swing at the driver input, every corner | at least 90 % of vdd | 103 % | 100 %, fast | lo | extracted |
| buffer self-bias phase margin | at least 45 deg | 81.1 deg | 78.3 deg, slow | buffer_loop | schematic |
| buffer bias settling after enable | at most 40 ns | 4.8 ns | 5.3 ns, slow | buffer_start | schematic |
| model's mean track step against the transistors' | within 10 % | 0.93 % | 0.96 %, slow (0.74 fast) | model | model against extracted |
| decoder and code search testbench failures | 0 | 0 (RTL and gates) | | logic | RTL and gates |
| decoder and code search outputs unknown after reset | 0 | 0 (RTL and gates) | | logic | RTL and gates |
| worst setup slack of the routed logic, 5 % derate | at least 0 ns | | 2.786 ns, slow Liberty (4.566 fast) | flow | routed |
| worst hold slack of the routed logic, 5 % derate | at least 0 ns | | 0.104 ns, fast Liberty (0.273 slow) | flow | routed |
| routing violations of the logic | 0 | 0 | | flow | routed |
| off coarse plate, plate to switch gate (own row) | at most 1.5 V | 1.003 V (0 C), 0.942 V (70 C) | 1.123 V, fast 0 C | cover_off | extracted |
| sleep current, codes all low and all high (own row) | at most 1 uA | 0.028 uA | 0.42 uA, fast | sleep | extracted |
| wake time, pd low to bias within 5 mV (own row) | at most 1 us | 254 ns | 725 ns, slow | wake | extracted |
| standby current, pd and en low (own row) | at most 192 uA | 148.4 uA | 175.1 uA, fast | lo | extracted |
| model, all caps on (own row) | at most 2.35 GHz | 2.2174 GHz | | model_sweep | model |
| model, all caps off (own row) | at least 2.55 GHz | 2.6765 GHz | | model_sweep | model |
| model, mean track step at coarse 64 (own row) | at most 90 kHz | 70.86 kHz | | model_sweep | model |
| model, smallest coarse step at fine 64 (own row) | above 0 MHz | 2.709 MHz | | model_sweep | model |
| phase noise at 1 MHz, Leeson estimate (stretch) | at most -108 dBc/Hz | -114.1 dBc/Hz | -111.3 dBc/Hz, fast | pnoise | extracted |
| drift at fixed codes (stretch) | at most 40 ppm/C | -0.35 ppm/C (2.42099 GHz at 0 C, 2.42093 GHz at 70 C) | +31.5 ppm/C, fast (-30.0 slow) | drift | extracted |

The run also plants three faults, and each must be caught by its row. The stretch rows gate nothing. The noise bench's passive run now stops the reference with en low, so its Q (8.2 to 9.6) stays under the inductor's own, and the phase-noise estimate moved by under 0.1 dB. doc/verification.rst describes the rows, the faults and the benches' settings.

## Quick start

The tools come with the build machine:

- `signoff`, the sign-off command, which is not part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, with its reason.
- ngspice with the kit's OSDI models, OpenVAF, Yosys with read_slang and Icarus Verilog. signoff runs Magic and Netgen itself, and `make flow` runs ORFS from $FLOW_HOME.
- $PYTHON_EXE, a Python with the klayout module, which draws the fine array.
- the PDK under PDK_ROOT (default /opt/pdk).

The Python packages are pinned in requirements.txt, which `make` installs.

```
make              # decoder, fine-array layout, model, model datasheet at typ
make test         # pytest, then signoff run on each configuration in signoff/
make test JOBS=2  # the same on at most two simulations at once
```

JOBS caps the cores or simulations that `signoff run` and the targets below use at once. Left empty, each keeps its own default (every core for signoff).

| command | what it does |
|---|---|
| `make model` | compiles model/haltank_model.va with OpenVAF to build/haltank_model.osdi |
| `make decoder` | synthesises rtl/fine_decoder.sv to sg13g2 cells, as SPICE in build/fine_decoder.sp |
| `make logic` | the Icarus testbenches of the fine decoder and the code search, on the RTL and on the netlist |
| `make lo-table` | reruns model_sweep at typ and rewrites tb/lo_table.svh, the search bench's tank |
| `make flow` | the search and the fine decoder through ORFS into build/flow |
| `make flow-png` | also redraws doc/haltank_logic.png |
| `make layout` | draws the fine array to build/gds/fine_array.gds |
| `make layout-png` | also redraws doc/fine_array.png |
| `make results` | code sweeps and start-up at typ |
| `make datasheet` | the model's code sweeps and fine steps over 20 mismatch samples at typ |
| `make datasheet-table` | writes doc/datasheet_results.rst and doc/inductor_window.rst from the last whole signoff run (build/signoff/haltank/spec/values.csv) |
| `make step-check` | step-halving record of every oscillator bench |
| `make hop` | the coarse hop from 63 to 64 on transistors at typ |
| `make settle-check` | window against late readings, and the settling time after enable, at each corner |
| `make crossed` | short benches at the crossed corners, outside CI |

## Still open

signoff/pending lists one item of the project's own, the frequency settling: the oscillator benches' window reads 190 to 570 ppm low against a late reading, and after enable the frequency needs up to 76 ns at slow to hold 40 ppm. No row of the specification reads it. Later work: the coarse bank drawn, a prescaler in the IP for lo_div16, guards in the code search against a stopped reference, and the core, tail and buffers drawn.

## Documents

- doc/datasheet.rst: pins, modes, operating range, inductor window, results at three corners, code search interface, tracking, model limits and area
- doc/design_review.rst: each design review case, its fix and the run that covers it
- doc/circuit.rst: the blocks, headroom, standby current, coarse plate bias and temperature drift
- doc/records_typ.rst: code sweeps, start-up and the coarse hop at typ
- doc/model.rst: the Verilog-A model, its parameters, errors and datasheet runs
- doc/code_search.rst: the code search, its testbench and the logic flow
- doc/fine_array.rst: the drawn fine array, its wiring and unit steps
- doc/verification.rst: sign-off configuration, rows of the project's own, faults, simulation settings, settling and run cost
- doc/crossed_corners.rst: the short benches at the crossed corners
- doc/failures.rst: design failures met so far, with cause and fix
- doc/datasheet_results.rst, doc/inductor_window.rst: tables written by `make datasheet-table` and included in the datasheet
- doc/*.csv: records written by their make targets
