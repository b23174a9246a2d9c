# haltank

haltank is a free-running 2.4 GHz LC local oscillator, built as hard IP on IHP SG13G2 with sg13_lv devices, for a crystal-free IEEE 802.15.4 receiver. It has no crystal and no PLL. Firmware sets a coarse and a fine capacitor code against a timing reference, then steps the fine code to follow drift over 0 to 70 C. Its main figure is the track step of the fine bank, at most 90 kHz, so that a channel can be held within ±40 ppm.

The fine bank is what sets the design apart. Its 127 units per side are one device, and its upper four bits select thermometer segments of 8 units, so every rollover of the binary part into the next segment compares 8 equal units with 7 instead of 64 with 63. A rollover step then carries the mismatch of 15 units rather than 127, which keeps the tracking free of gaps and reversals.

## Block diagram

```
            iref   amp[2:0]  en
              |       |      |
           +--v-------v------v--+
   vdd ----|  tail (PMOS mirror)|
           +----+-----------+---+
           tail |           | pbias
           +----v-----------v---+        +-----------+
           | core (NMOS pair DC |--tp----| buffer p  |--> lo_p --> LO driver copy
           | cross-coupled, PMOS|--tn----| buffer n  |--> lo_n --> LO driver copy
           | gates AC-coupled)  |        +-----------+
           +---------+----------+
                     | tp/tn
   +-----------+-----+----------+-------------------+---------+
   | inductor  | coarse_bank    | fine_bank         | padding |
   | 6 nH, Q=10| c[6:0], 127    | f[6:0], decoder,  | MIM     |
   |           | MIM units      | divider, array    |         |
   +-----------+----------------+-------------------+---------+
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| en | in | 1 runs the core and the buffers. 0 opens the tail's series switches, turns on the keeper (half a tail unit into the tail, which holds the tank's common mode) and powers the buffers down. The reference branch and the PMOS gate bias stay on. |
| iref | in | 50 uA reference, sunk from the tail's diode |
| amp0..amp2 | in | tail current (4 + amp) x 62.5 uA, default code 4 (0.5 mA), the edge of current limiting |
| coarse0..coarse6 | in | binary, 1 switches capacitance in, so a higher code is a lower frequency |
| fine0..fine6 | in | fine3..fine6 select 0 to 15 thermometer segments of 8 units, fine0..fine2 the binary units |
| lo_p, lo_n | out | buffered LO, rail to rail into the LO driver input |

Codes may change while the LO runs. The tank nodes are probed as xdut.tp and xdut.tn.

## Blocks

Each block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes beside the devices.

| cell | contents |
|---|---|
| inductor | lumped 6 nH differential with 9.05 ohm series loss (Q = 10 at 2.4 GHz, metal tc1 3.9e-3) and 20 fF winding capacitance; it stays outside the drawn IP |
| core | NMOS pair 52/0.18 um, DC cross-coupled; PMOS pair 56/0.13 um with gates AC-coupled from the opposite side through 0.54 pF MIMs and biased from pbias through 22 kohm rppd |
| tail | PMOS mirror of 62.5 uA units at L = 1 um (4 fixed, 1, 2 and 4 switched) from a 50 uA diode, a series PMOS switch per unit, a half-unit keeper that feeds the tail only while en is low, and a half-unit replica that sets pbias |
| coarse_bank | 7-bit binary bank of 1.745 um MIM units per side with a 0.7 um NMOS switch between the bottom plates (2.05 fF per step), and a rest follower that gives every off plate its DC level |
| fine_array | 127 separate 0.2/0.2 um NMOS units per side: 15 segments of 8 and binary groups of 4, 2 and 1, each group on its own driver inverter; drawn by layout/fine_array.py, and every bench simulates its extracted netlist |
| fine_decoder | rtl/fine_decoder.sv synthesised by Yosys to 21 sg13g2 cells, written as SPICE of the kit's cells (build/fine_decoder.sp) |
| fine_bank | decoder and array behind a 254 fF series MIM and a 123 fF shunt MIM per side, and an rhigh divider that biases the bank node at 0.9 vdd through 10 kohm |
| buffer | 152 fF MIM coupling, a 4.5/9 um inverter self-biased through 30 kohm rppd, a 2/4 um inverter, on one PMOS header switched by en |
| haltank | the top level, with a 13.8 um MIM across the tank that sets the all-off capacitance |
| code_search | rtl/code_search.sv, the counter-based search that sets both codes against a 2 MHz reference, routed with the fine decoder as haltank_logic by `make flow` (see Code search) |

## Results

The figures below come from one `signoff run signoff/haltank.toml`, the one in .ci/run on a clean clone recorded under Simulation settings, over typ (tt, 1.2 V, 27 C unless a temperature is given), slow (ss, 1.08 V, 0 C, wcs) and fast (ff, 1.32 V, 70 C, bcs). The last column says what each figure is read from. "extracted" is the whole circuit, or the bank, with the fine array as its extracted netlist (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads, which signoff reports as "on the schematic". "schematic" has no drawn block in it, and "model" is the Verilog-A model with its parameters from bank runs at the same corner. Every oscillator figure is read after the settled start described under simulation settings.

| row | limit | typical | worst corner | bench | from |
|---|---|---|---|---|---|
| coverage, all caps on | at most 2.35 GHz | 2.2275 GHz (0 C), 2.2216 GHz (70 C) | 2.2964 GHz, fast 0 C | cover_on | extracted |
| coverage, all caps off | at least 2.55 GHz | 2.6724 GHz (0 C), 2.6828 GHz (70 C) | 2.6219 GHz, slow 0 C | cover_off | extracted |
| mean track step at coarse 64 | at most 90 kHz | 71.51 kHz | 78.81 kHz, fast | track | extracted |
| rollover step, smallest (20 mismatch samples a corner) | at least 0.5 LSB | 0.771 LSB | 0.762 LSB, fast | fine_dnl | extracted |
| rollover step, largest (20 mismatch samples a corner) | at most 1.5 LSB | 1.251 LSB | 1.264 LSB, fast | fine_dnl | extracted |
| fine full scale over largest coarse step | at least 2 | 2.59 | 2.30, slow | span | extracted |
| start-up to 0.5 Vpp, all caps on | at most 40 ns | 2.4 ns (0 C), 4.6 ns (70 C) | 6.2 ns, slow 70 C | startup | extracted |
| power at 64,64 | at most 4.6 mW | 1.17 mW | | lo | extracted |
| LO swing at the driver input | at least 95 % of vdd | 103 % | | lo | extracted |
| LO swing at the driver input, every corner | at least 90 % of vdd | 103 % | 100 %, fast | lo | extracted |
| buffer self-bias phase margin | at least 45 deg | 81.1 deg | 78.3 deg, slow | buffer_loop | schematic |
| buffer bias settling after enable | at most 40 ns | 4.8 ns | 5.3 ns, slow | buffer_start | schematic |
| model's mean track step against the transistors' | within 10 % | 0.92 % | 0.94 %, slow (0.73 fast) | model | model against extracted |
| decoder and code search testbench failures | 0 | 0 (RTL and gates) | | logic | RTL and gates |
| decoder and code search outputs unknown after reset | 0 | 0 (RTL and gates) | | logic | RTL and gates |
| worst setup slack of the routed logic, 5 % derate | at least 0 ns | | 2.786 ns, slow Liberty (4.566 fast) | flow | routed |
| worst hold slack of the routed logic, 5 % derate | at least 0 ns | | 0.104 ns, fast Liberty (0.273 slow) | flow | routed |
| routing violations of the logic | 0 | 0 | | flow | routed |
| off coarse plate, plate to switch gate (own row) | at most 1.5 V | 1.003 V (0 C), 0.942 V (70 C) | 1.124 V, fast 0 C | cover_off | extracted |
| model, all caps on (own row) | at most 2.35 GHz | 2.2174 GHz | | model_sweep | model |
| model, all caps off (own row) | at least 2.55 GHz | 2.6765 GHz | | model_sweep | model |
| model, mean track step at coarse 64 (own row) | at most 90 kHz | 70.85 kHz | | model_sweep | model |
| model, smallest coarse step at fine 64 (own row) | above 0 MHz | 2.709 MHz | | model_sweep | model |
| phase noise at 1 MHz, Leeson estimate (stretch) | at most -108 dBc/Hz | -114.1 dBc/Hz | -111.3 dBc/Hz, fast | pnoise | extracted |
| drift at fixed codes (stretch) | at most 40 ppm/C | +0.2 ppm/C (2.4208 GHz at 0 C, 2.4209 GHz at 70 C) | +32.3 ppm/C, fast (-29.6 slow) | drift | extracted |

The run also checks three planted faults. tests/faults/fine_bank_divider_swapped.patch swaps the sizes of the fine bank's series and shunt MIMs, and fine_span must miss with it. tests/faults/coarse_bit6_on_bit5_driver.patch wires coarse bit 6's switch gate to bit 5's driver, and model_coarse_step must miss with it. tests/faults/range_bits_coarse_only.patch sets the code search's range bits only at codes 0,0 and 127,127, and logic_bench must miss with it. All three were caught. signoff/fine_array.toml plants a fourth, in the layout, which LVS must refuse. The off coarse plate row and the four rows on the model's sweep are the project's own, not the specification's. The first holds the coarse switches inside the lv devices' 1.5 V rating, and the others judge the model that the code search takes its constants from (see Model).

The span bench converts both steps to Hz with the typical tank at each end (0.585 and 0.851 pF with the inductor's pull) at every corner, not with each corner's own oscillator frequency. With all units off it also prints the divider ratio (0.581 typ, 0.589 slow) and the capacitance of one bank node with everything on it (190.8 fF typ, 202.3 fF slow, 179.4 fF fast).

The rollover rows run 20 fixed-seed mismatch samples at each corner. Without mismatch (`signoff sim signoff/haltank.toml fine_dnl --corner typ --samples 0`) the rollover steps lie between 0.936 and 1.067 LSB at typ.

The lo bench also prints the figures that guard the headroom and the device limits. At the operating point the fixed tail unit keeps 319 mV of V_SD over its V_DS,sat at typ and 139 mV at slow. The fine units' gates peak at 1.22 V at typ and 1.31 V at fast. At the operating point with en low the IP draws 148.6 uA at typ (133.8 uA slow, 175.4 uA fast), within the 192 uA that the design review allows at fast (case M3). It is the reference branch, the PMOS gate replica, the keeper that feeds the tail half a unit (about 31 uA) while en is low, the bias dividers and the coarse bank's rest follower. Before the keeper and the smaller replica it was 136, 121 and 164 uA. The keeper runs the core's pairs at about 15 uA each while en is low, so the LO must not start by itself: the start-up bench's deck at codes 0,0 (the highest tank resistance) with en held low and a 20 mV differential kick, run directly in ngspice at typ, slow and fast at 0 and 70 C and not kept, decayed from 26 mV at 5 ns to under 4 mV at 10 ns and under 0.1 mV at 20 ns in every case.

The stretch rows are estimates and gate nothing. The phase noise is a Leeson estimate: the carrier and swing come from the transient, the tank's Q and parallel resistance from a .noise run with the core off (where the output noise is 4kT Re Z), and the noise factor from a .noise run at the running bias, as the share of the inductor's loss in the total. At slow the frequency falls with temperature, close to the inductor's own pull of about 40 ppm/C, and at fast it rises. The next section gives the cause.

The crossings of supply, temperature and process that the locked corners leave out (ss cold at 1.32 V, ff hot at 1.08 V, sf and fs at both ends, and the passives set against the transistors) were run outside CI by `make crossed` on the present design at 0.5 mA, with the present start. Every row and design bound was met at all ten crossings, with about 1 % to spare at both coverage ends (all on 2.3270 GHz at ss, bcs, 1.08 V, 70 C, all off 2.5773 GHz at ff, wcs, 1.32 V, 0 C). doc/crossed_corners.rst gives the outcome.

### Coarse plate bias

Each coarse plate returns through a minimum pass device (0.15/0.13 um, gate at 0.75 vdd) to its bit's off_k, which the bit's drivers switch to vss while the bit is on and to a rest rail while it is off. An on plate sits at 0 V with its switch gate at vdd. The ground device that pulls off_k to vss grows with the bit, 0.15 um a unit, so every on plate has the same common-mode path and the bank's common-mode load at twice the carrier steps evenly with the code (benches/coarse_common.sp). With one 0.74 um device a bit, that load fell by 14 fF and 1 mS from 63 to 64, the voltage-limited core turned the change into 0.72 fF of its own capacitance, and the running step from 63 to 64 came out 23 % short (doc/failures.rst). An off plate sees its pass device in weak inversion, where it conducts both ways, so the plate's trough clamps near rest and its mean settles about 0.67 of the tank's amplitude above it, from above and from below. rest comes from an NMOS follower of 200 fingers, each a pass device, at about 10 uA, with its gate on its own ladder 46 mV above the pass gates. Each pass device then carries a fixed share of the follower's current, 4 to 20 nA at the corners and crossings tried. doc/failures.rst gives the earlier bias, whose plates the swing pumped up until they floated, and the attempts on the way.

benches/plate_bias.sp drives the bank alone, all off, with sinusoids at the tank's level at each corner (cover_off at 0 C), and starts every plate at 1.2 V and then at 0.3 V. It has no row. Each line is one `signoff sim signoff/haltank.toml plate_bias --corner C --at temp=0`, with the tank set by `--at common=... --at swing=... --at freq=...` at slow and fast and `--at run_stop=1000n` at slow:

| corner | rest | plate level, high / low start | within 10 mV, high / low start | peak over switch gate | lowest trough | bank conductance | bias current |
|---|---|---|---|---|---|---|---|
| typ, 600 ns | 0.505 V | 0.7947 / 0.7947 V | 358 / 34 ns | 1.162 V | 0.431 V | 1.96 uS | 14.4 uA |
| slow, 1000 ns | 0.357 V | 0.6625 / 0.6622 V | 816 / 50 ns | 1.042 V | 0.287 V | 1.36 uS | 8.9 uA |
| fast, 600 ns | 0.648 V | 0.9120 / 0.9120 V | 163 / 26 ns | 1.254 V | 0.573 V | 3.42 uS | 23.3 uA |

The typ line was run again on the bank with its ground devices grown with the bit, and gave the same figures to the last digit shown. The slow and fast lines were not run again; the change touches only the on bits' path to vss and the junction on off_k.

The bank's conductance, off switches included, stays under 0.35 % of the tank's 1.1 mS. A plate above its level comes back at 0.65 (slow) to 1.7 mV/ns (fast). In ngspice runs of the bank on plate_bias's tank at typ, 0 C, the plates of the bits that turned off came within 10 mV of their level about 40 ns after a code step from 63 to 64 and about 45 ns after one from 127 to 0. The IP draws about 24 uA more with en low at fast, almost all of it this bias. span reads the bank at its operating point, where an off plate sits at rest, so coarse_off_ff at typ rose from 51.73 to 53.62 fF and the coarse step fell by 0.7 % to 2.037 fF (fine_span 2.59 at typ, 2.30 at slow).

The oscillator benches start every off plate at rest plus 0.67 of the tank's amplitude from the settling run, and cover_off prints the highest off plate as plate_peak_v, which the project's own row coarse_plate_rating holds to 1.5 V at every corner.

### Temperature drift

Two benches split the tank capacitance by block at 0 and 70 C, and neither has a row. drift_parts drives each block alone with a differential .ac source at its DC operating point, at the core's own common-mode level. drift_running runs the whole oscillator at 64,64 with a 0 V ammeter in each block's tank pins, and takes each block's capacitance from the fundamental of its current over the fundamental of the tank voltage. The shares add up to the inductor's, so the second bench also gives the inductor's pull as the remainder.

| block | operating point, 0 / 70 C | running, 0 / 70 C | running, ppm/C of f |
|---|---|---|---|
| core and tail | 152.1 / 149.5 fF | 151.5 / 148.5 fF | +31.5 |
| coarse bank at 64 | 184.0 / 184.0 fF | 183.6 / 183.7 fF | -0.9 |
| fine bank at 64 | 58.2 / 58.2 fF | 58.2 / 58.2 fF | +0.3 |
| buffers with LO driver copies | 15.9 / 16.6 fF | 15.5 / 16.0 fF | -5.1 |
| padding MIM | 287.8 / 287.9 fF | 287.9 / 287.9 fF | -0.8 |
| inductor winding | 20.0 / 20.0 fF | in the inductor's share | |
| inductor loss | | | -39.6 |

The figures come from `signoff sim signoff/haltank.toml drift_parts --corner typ` and `... drift_running --corner typ` with the extracted fine array, at amplitude code 4 (0.5 mA). drift_running keeps its own start, the first cut's 0.2 V offset read over 3 to 9 ns, and compares two runs that start alike. Its running oscillator moved from 2.417467 to 2.415016 GHz, -14.5 ppm/C, while the drift row, from the settled start, reads +0.2 ppm/C at typ, so its shares are good for their sizes and signs more than for their sum. At the operating point the core loses 2.7 fF from 0 to 70 C and in the running oscillator 3.1 fF; the banks and the padding move by less than 0.1 fF.

The drift comes from two opposite pulls. The inductor's series loss grows with temperature and pulls the frequency down by about 40 ppm/C at every corner. The core's running capacitance falls as the swing shrinks with that same loss, and pushes the frequency up, by more the deeper the core runs into its voltage limit. The first design ran 0.8 mA at code 4, deep in that limit: at typ, 0 C, each tank node ran from about 20 mV up to 0.77 V, past the tail node at 0.71 V, so the PMOS pair spent every peak in triode, where its gate-drain capacitance is large and reaches the opposite tank node through the gate coupling. The running core then lost 11.9 fF from 0 to 70 C (+122 ppm/C of f), and the drift row read 84.7, 48.8 and 111.4 ppm/C at typ, slow and fast. With 100 uA units, drift_running at typ gave +11.9, +77.9 and +119.9 ppm/C at codes 1, 4 and 7 (0.5, 0.8 and 1.1 mA).

Code 4 now gives 0.5 mA, the edge of current limiting, where the swing follows the current and not the supply. The drift rises with the tail current at both ends of the corner range, by about 200 ppm/C per mA at slow and 340 at fast (doc/failures.rst, Operating point), so no current brings both to zero. At 0.5 mA they meet at about equal and opposite figures: -29.6 ppm/C at slow, +0.2 at typ and +32.3 at fast. The tail units run at L = 1 um, where a unit's current moves by 5 % between the slow and fast supplies instead of 7.5 % at 0.5 um, which took 5 ppm/C off the gap between the two corners. At slow the frequency falls with temperature, near the inductor's own pull; at fast it still rises. The row reads the settling window; read over 24 to 29 ns the same runs give -5.9, -35.3 and +26.4 ppm/C at typ, slow and fast (see Simulation settings), still within 40 ppm/C.

### Code sweeps and start-up at typical

`make results` runs the frequency against code and the start-up transient at typ through `signoff sim` and writes doc/sweep_typ.csv, doc/sweep_typ.png and doc/startup_typ.png, with the extracted fine array. The record below was made at 0.5 mA with the present start (two settling passes, read over 1 to 6 ns). The coarse sweep (fine 64) runs from 2.6721 GHz at code 0 to 2.2298 GHz at 127, and the fine sweep (coarse 64) from 2.4273 to 2.4182 GHz, monotonic, with 77.2 kHz per code at the low end and 65.9 kHz at the high end as the divider ratio falls. All caps on started in 2.369 ns at 0 C and 4.639 ns at 70 C. The run took 18 minutes on 8 cores shared with the settling check, the hop run and the model's benches; its CPU time was not taken apart from theirs.

![frequency against code](doc/sweep_typ.png)

![start-up at typ](doc/startup_typ.png)

### Coarse hop at typical

Firmware moves coarse by one and then searches the fine code alone, and the hop from 63 to 64 flips all seven coarse bits. benches/hop.sp starts the oscillator settled at 63,110 and at 36 ns changes the codes to 64 and the model's landing code, fine 60, the fine code at coarse 64 whose model frequency is nearest that of 63,110 (`landing_fine` in tools/model.py, from model_sweep's parameters at typ). Every code pin steps with a 50 ps edge through its 1 kohm, as the code sources of benches/osc_pins.sp now allow. The run goes on to 96 ns at the 1.5 ps step and records the tank voltage, the code pins and both plates of bits 0 to 5. The codes and the hop time are read back from the pins.

The code sources keep their DC level unless a deck sets hop_at, and benches/osc_start.sp keeps the hop out of its settling passes. cover_off at typ, 0 C wrote the same osc0.txt, byte for byte, before and after this change (2.653666 GHz). A hop at 2 ns, inside the 4 ns settling passes, left the passes' readings and the run's crossings before 2 ns exactly as with the hop at 6 ns.

`make hop` runs model_sweep and then the hop through `signoff sim`, and tools/hop.py writes doc/hop_typ.csv and doc/hop_typ.png. It reads the frequency before the hop over the whole cycles of the last 3 ns before it. The hop waits 36 ns because the run's frequency still rises after the start as the PMOS gates return to pbias (see Simulation settings): from 1 ns to the hop it reads 108 ppm below the last 3 ns, and a hop at 6 ns, read over 3 to 6 ns, landed 7.64 steps high against a settled frequency after it. The frequency after is the mean over the last 40 cycles. A fine step is the model's own at the landing code, 71.1 kHz, and the landing must lie within 2 fine steps plus the model bench's step error at typ (0.92 %) times the 50 codes moved. From `make hop`, that is `signoff sim signoff/haltank.toml hop --corner typ --at fine_after=60` (extracted fine array, other blocks schematic):

| figure | value | limit |
|---|---|---|
| frequency before, 33 to 36 ns | 2.423858 GHz | |
| frequency after, last 40 cycles | 2.423839 GHz | |
| landing | -0.27 fine steps (-8 ppm) | within 2.46 steps |
| largest excursion, 4-cycle mean | +1.07 % at 0.49 ns after the hop | |
| from the hop until f holds within 40 ppm | 30.6 ns | |
| largest half-period change between neighbours | 4.25 %, over 460 half-cycles | at most 10 % |
| off plates of bits 0 to 5 within 10 mV of 0.672 V | 28.9 to 29.4 ns after the hop | |
| highest off plate after the hop | 0.879 V | at most 1.5 V |

The LO keeps running through the hop, with no missing or runt half-cycle, and lands within a fine step of the frequency before it. The seven coarse pins cross mid-level within 0.1 ps of each other, yet the frequency rises by up to 1.07 % over the next cycles and comes back within 1 % after 0.9 ns and within 0.1 % after 1.3 ns. We read the excursion as the time bit 6 takes to come on, as at 0.8 mA, where it was 1.9 %: its plates start at their off level, so its switches conduct weakly until the ground devices have pulled the plates to 0 V. Bit 6's plates were not saved in the run, so this is not traced node by node. After the excursion the frequency dips to 272 ppm below its final value at 6.3 ns and returns over some 25 ns, as the hop's lift of the tank common mode (0.345 to 0.360 V for 2 ns) reaches the PMOS gates, which recover through their 22 kohm; at 0.8 mA the frequency held 40 ppm 4.9 ns after the hop. The run took 794 s of measured transient on one thread, beside other simulations.

The first run of the hop, on the bank before its ground devices grew with the bit, landed 11.2 fine steps high (+340 ppm), with an excursion of 4.8 % and 8.9 ns to 40 ppm. The oscillator alone at fixed codes showed that the running step from 63 to 64 was 23 % short of its neighbours, although the bank alone steps evenly at small and at large signal. doc/failures.rst gives the cause, the bank's common-mode load, and the fix.

![coarse hop at typ](doc/hop_typ.png)

### Model datasheet at typical

`make datasheet` runs the Verilog-A resonator of model/haltank_model.va through the model_datasheet bench at typ, once without mismatch and once for each of 20 fixed-seed mismatch samples (seeds 1 to 20). Each run takes the model's parameters from .ac runs of both banks at every code and of the tank less its banks, with the extracted fine array, and reads every frequency from the model's own transient over 5 to 15 ns. The nominal run sweeps the coarse range at fine 64 and the fine range at coarse 0, 64 and 127. A mismatch sample sweeps the fine range at coarse 64, and each of its 127 steps is given in the sweep's mean LSB. The bench has no row. `make datasheet` writes doc/model_sweep_typ.csv, doc/model_dnl_typ.csv, doc/model_typ.png and doc/model_dnl_typ.png. `python3 tools/datasheet.py --reread` rewrites them from the runs in build/datasheet.

| figure | model at typ |
|---|---|
| coarse range at fine 64 | 2.6702 GHz (code 0) to 2.2208 GHz (code 127) |
| coarse step at fine 64 | 2.709 to 4.658 MHz |
| mean fine step at coarse 0, 64 and 127 | 95.7, 70.9 and 55.4 kHz |
| fine step at coarse 64, no mismatch | 0.925 to 1.082 LSB, rollovers 0.932 to 1.072 LSB |
| fine step at coarse 64, 20 mismatch samples | 0.766 LSB (seed 20) to 1.257 LSB (seed 9), both at rollovers |

Both extremes over the 20 samples are rollover steps, and they lie close to those of fine_dnl at typ (0.771 and 1.251 LSB), which draws the same seeds. Within single samples the smallest or largest step often falls inside a segment instead. Without mismatch the step falls steadily from 1.08 to 0.93 LSB across the fine range, as does the fine bank's own capacitance step.

doc/model_typ.png also carries the transistor points of doc/sweep_typ.csv, the `make results` record. At 0.5 mA the model reads low: 2.0 MHz (0.07 %) at coarse 0, 9.3 MHz (0.38 %) at coarse 64 and 9.0 MHz (0.40 %) at coarse 127, all at fine 64. Its mean fine step at coarse 64 is 70.9 kHz against the transistors' 71.5 kHz.

`make datasheet` took 7.3 minutes on 8 cores shared with the settling check and the hop run; alone it took 2.5 minutes and 17.2 CPU-minutes (user time) at 0.8 mA, with the nominal run beside the samples on 7 of the 8 cores.

![model sweeps at typ](doc/model_typ.png)

![model fine steps at typ](doc/model_dnl_typ.png)

### Simulation settings

Every oscillator bench starts at the oscillator's steady state, as benches/osc_start.sp sets it up, and reads its frequency from interpolated zero crossings of v(xdut.tp) - v(xdut.tn) over 1 to 6 ns of a run at a 1.5 ps maximum step (tools/freq.py). Before that run come two settling passes at a 6 ps step. The first, 4 ns from the operating point with en high, gives the running levels: the tank's common mode and amplitude, the tail mirror's gate line, the buffers' self-bias and the tail's own nodes. The second, 4 ns from those levels, measures how far each slow node jumps over its first two cycles, and the run's start takes that jump out. Each slow node is started where it settles: the PMOS gates at pbias, the bank nodes at their DC level, an off coarse plate at rest plus 0.67 of the tank's single-ended amplitude, and the gate line and the buffers at the second pass's last four cycles. The run's differential kick, 70 mV scaled by the second pass's swing over its last four cycles against its first two, holds about the tank's final energy in the inductor. It is centred on the running common mode less the common mode's own jump in the second pass, and each AC-coupled node starts at its share of the kick. Each run of a two-run deck (track, drift) starts from the nominal 70 mV, which the deck keeps before its first analysis, so the two runs start alike. The start-up bench starts from the operating point with en low and a 1 mV offset, raises en at 1 ns with a 50 ps edge and runs 18 ns at a 3 ps maximum step, because the swing's envelope and not its phase sets the start-up time. Every simulation uses ngspice's KLU solver. On cover_off at typ, 0 C, run directly in ngspice with four runs side by side, it took 208 CPU-seconds against the default sparse solver's 405, with the same frequency to 0.001 ppm. In .ci/run, with eight runs sharing the cores, the oscillator runs gained less (see below). The noise runs of pnoise switch back to the sparse solver, because ngspice has no noise analysis on KLU. Since the keeper, signoff notes that the start-up bench's operating point with en low at fast, 70 C (codes 127,127) converges only by ngspice's transient fallback, after gmin and source stepping fail. The same operating point with a .nodeset of 0.45 V on the tail and 0.3 V on both tank nodes converges by gmin stepping, and both give the same node voltages to six digits (tank 0.232217 V, tail 0.333691 V, PMOS gate 61.6 mV, 175.4 uA from the supply); this was run directly in ngspice on the signoff run's deck and not kept. Before the keeper, and with the keeper's switch held off, the same bench converged by gmin stepping.

The first cut started every run with a 0.2 V offset held across the inductor, whose 9 ohm DC path turned it into 22 mA and about seven times the tank's final energy. The first cycles then swung 1.7 V and left every coupling capacitor away from its settled level, so the 3 to 9 ns window read 0.33 % high. doc/failures.rst gives the runs that found this. Two slow processes remain in the design. The swing relaxes to its current limit over some 3 ns, with the tail mirror's gate line, which the tail's ripple reaches through the units' drains. The off coarse plates pump up from rest with a time constant of 15 to 20 ns at typ, so the measured run starts them at their running level (see Coarse plate bias). At 0.5 mA a third shows in the frequency: the PMOS gates' return to pbias through their 22 kohm, about 13 ns. The start sets the gates at pbias, but over the first cycles their cycle mean drops some 5 mV below it, and the frequency follows their return. At 64,64 and typ the sweep bench read over 24 to 29 ns gave 2.423502 GHz against 2.422575 GHz over 1 to 6 ns (+383 ppm), and a run of the same deck to 30 ns with the slow nodes saved showed the gates' mean climbing from 61.9 to 65.3 mV (pbias 66.3 mV) while the frequency rose by 174 ppm from 4 to 26 ns at a flat swing (doc/failures.rst, Operating point). This is part of the frequency settling item in signoff/pending. The start before the present one, a single 8 ns settling run at 4 ps and a measured run read over 8.5 to 13.5 ns, started the tail's own nodes at their DC levels, and every slow node jumped over its first cycles; cover_off at typ, 0 C read 164 ppm above its 24 to 29 ns value, and each oscillator run cost about 300 CPU-seconds in .ci/run (doc/failures.rst).

`make settle-check` runs cover_off and track at each corner twice, once as signoff runs them and once read over 24 to 29 ns, and a 120 ns start-up at codes 64,64 and a 1.5 ps step that gives the time after enable until the frequency holds within 40 ppm. It writes doc/settle_check.csv.

The record, `make settle-check` on the extracted array at 0.5 mA with the two settling passes, read from 1 ns:

| corner | cover_off 0 C | cover_off 70 C | track fine 0 | track fine 127 | track step |
|---|---|---|---|---|---|
| typ | -581 ppm | -231 ppm | -384 ppm | -397 ppm | +0.30 % |
| slow | -562 ppm | -247 ppm | -423 ppm | -413 ppm | -0.33 % |
| fast | -534 ppm | -201 ppm | -233 ppm | -228 ppm | -0.13 % |

Each figure is the window's reading against the same run read over 24 to 29 ns, held to 100 ppm (the track step to 1 %). The track step holds at every corner, and none of the twelve frequencies does: every window reads low, by 200 to 250 ppm at 70 C and 530 to 580 ppm at 0 C in all off. At 0.8 mA seven of the twelve held, with all off at 70 C 163 to 200 ppm high and the track runs at slow about 150 ppm low (the record before the second run's kick was mended and the ground devices grew with the bit). The frequency now follows the PMOS gates' return to pbias through their 22 kohm (see above), which the start does not take out. These cases stay in signoff/pending. The errors are under a twentieth of the coverage rows' margins. Because the window reads lower at 0 C than at 70 C, the drift read in the window is more positive than the drift read late: the drift bench read over 24 to 29 ns (`signoff sim signoff/haltank.toml drift --corner C --at read_from=24n --at run_stop=29n`) gave -5.9 ppm/C at typ (2.4222 to 2.4212 GHz), -35.3 at slow (2.3646 to 2.3588 GHz) and +26.4 at fast (2.4853 to 2.4899 GHz), against the row's +0.2, -29.6 and +32.3. Read late the drift still holds 40 ppm/C at every corner, with 4.7 ppm/C to spare at slow.

After enable at codes 64,64 the frequency comes within 40 ppm of its value over the run's last 40 cycles 36.0 ns after enable at typ (27 C), 49.2 ns at slow (0 C) and 33.0 ns at fast (70 C), in 120 ns runs at a 1.5 ps step (at 0.8 mA: 64.7, 95.3 and 59.4 ns). Read cycle by cycle in the same runs, it comes within 1000 ppm after 18.3, 20.0 and 16.5 ns, and it moves by -5.8, +1.7 and -4.4 ppm between 80 to 100 ns and 100 to 120 ns. Enable lifts the tank's common mode, which the coupling capacitors carry onto the PMOS gates, and their 22 kohm bias recovers with a time constant near 13 ns. The off coarse plates also pump up from rest after enable. The keeper holds the tank's common mode near its running level while en is low (0.32 V at typ, operating point, against 0.34 V running), so the lift is far smaller than the 0.4 V of 0.8 mA without it.

doc/step_check.csv is the step-halving record of every oscillator bench at typ on the extracted array, written by `make step-check` with the earlier start (not rerun with the present one). Halving the maximum step from 1.5 to 0.75 ps moved every frequency by 28 to 38 ppm, under the 50 ppm that the step must hold. Halving the start-up bench's 3 ps step to 1.5 ps left both start-up times unchanged (3.215 ns at 0 C, 3.680 ns at 70 C). Its CPU times were taken with seven to nine simulations sharing the 8 cores.

.ci/run on a clean clone of the design at 0.5 mA (b3a2a66), with an empty HOME, took 18.5 minutes and 107.5 CPU-minutes (user time) in all, pytest and signoff/fine_array.toml included, against the ceiling of 180 CPU-minutes that keeps a 2-core machine inside CI's 120 minutes. Six short ngspice runs of about 2.5 minutes each shared the machine with it for a while. A second clean-clone run, on 69c69cd with the same circuits and benches, took 16.6 minutes and 107.3 CPU-minutes. Its figures equal those of the working tree's signoff run in the results table to the last digit. From the first to the last file written in each bench's run folder, with eight simulations sharing the cores (each on one thread except the model bench, which runs its two transistor transients side by side, and the flow, which runs OpenROAD on four), cover_off took 5.2 minutes, drift 4.6, the flow 4.3, the model bench 3.9, fine_dnl 3.7, cover_on 3.7, track 3.5, lo 3.1, startup 2.9, pnoise 2.9, model_sweep 1.3, span 1.2 and logic 1.1; the three faults took 114 s. At 0.8 mA the same script took 13.5 minutes and 90.3 CPU-minutes here with nothing else running, and 59 to 80 CPU-minutes before the flow and the search bench. The earlier script took 21.4 minutes and 124 CPU-minutes on the machine that the earlier records were made on, before the model's benches; the ratio between the two machines is not settled (123 there against 79 here for one script, 124 against 59 for another), and the next run there must be recorded. `signoff run signoff/fine_array.toml` takes under a minute.

## Model

model/haltank_model.va is a Verilog-A resonator for OpenVAF, which `make model` compiles to build/haltank_model.osdi and signoff/haltank.toml loads into every simulation. It has the inductor's series branch, a linear tank capacitance and a saturating negative conductance across the tank:

- v(tp, tn) drives L = 6 nH in series with R(T) = 9.05 ohm (1 + 3.9e-3 (T - 27 C)), the values of cells/inductor.sp;
- i = d/dt((C_fixed + C_coarse + C_fine) v);
- i = -I_max tanh(v / V_k).

C_coarse and C_fine are instance parameters, set for each code, and every construct is continuous-time. The steady state follows omega squared = 1/(L C) - (R/L) squared, less a few hundred ppm that the limiting's harmonics take (the Groszkowski shift), which is nearly the same at every code.

tools/model.py takes every parameter from runs at the bench's own corner, through signoff's header and netlist, and fits nothing to a transient:

| parameter | run |
|---|---|
| C_coarse per code | benches/model_coarse.sp: .ac at 2.4 GHz of the coarse bank alone at each of its 128 codes, at its operating point |
| C_fine per code | benches/model_fine.sp: the same for the fine bank with its decoder and extracted array |
| C_fixed, net conductance | benches/model_fixed.sp: .ac of the whole top level at 64,64 with a test current across the tank, less the inductor's series branch and both banks at 64,64 |
| I_max | the tail current at the same operating point, through a 0 V ammeter in the tail |
| V_k | I_max over the net negative conductance |

The top level of the C_fixed run is cells/haltank.sp with two lines added, the test current and the ammeter, which tools/model.py writes into the run folder, so that run always holds what the top level holds. The model itself is run as a transient, one run a code pair, and its frequency is read by tools/freq.py as the transistors' is. One settling run finds the model's amplitude, and every code then starts at that amplitude and is read over 5 to 15 ns at a 1 ps step.

The model bench runs the transistors at 64,0 and 64,127 with the settled start of the oscillator benches, side by side, and the model at the same codes. Each line is one `signoff sim signoff/haltank.toml model --corner C` (extracted fine array, other blocks schematic):

| corner | C_fixed | net conductance | I_max | V_k | model at 64,0 | transistors at 64,0 | model step | transistors' step | step error |
|---|---|---|---|---|---|---|---|---|---|
| typ | 475.10 fF | -2.596 mS | 0.500 mA | 0.193 V | 2.4180 GHz | 2.4273 GHz | 70.851 kHz | 71.510 kHz | 0.92 % |
| slow | 496.04 fF | -2.876 mS | 0.485 mA | 0.169 V | 2.3539 GHz | 2.3679 GHz | 63.667 kHz | 64.267 kHz | 0.94 % |
| fast | 454.20 fF | -2.277 mS | 0.510 mA | 0.224 V | 2.4865 GHz | 2.4946 GHz | 78.233 kHz | 78.807 kHz | 0.73 % |

At 0.5 mA the model reads 0.32 to 0.59 % low in frequency and 0.7 to 0.9 % low in step, within the 10 % of model_step at every corner. Both errors come from taking the blocks at their operating point. At 0.8 mA the running core carried about 11 fF more than at its operating point, and the model read 0.22 to 0.85 % high in frequency and 4.3 to 5.9 % high in step. At the edge of current limiting the running core no longer carries that excess, and the model's operating-point tank comes out a little heavier than the running one. Each bench run takes about 1.8 minutes and 3 CPU-minutes, most of it the two transistor transients.

The model_sweep bench runs the same parameter runs and the model alone over the whole coarse range at fine 64, the whole fine range at coarse 64, and codes 0,0 and 127,127, at typ. It takes about a minute. Four rows of the project's own judge the model with it, because the code search takes its constants from the model: all on at most 2.35 GHz, all off at least 2.55 GHz, the mean track step at most 90 kHz, and every coarse step above zero. From `signoff sim signoff/haltank.toml model_sweep --corner typ`:

| figure | model at typ |
|---|---|
| all off, 0,0 | 2.6765 GHz |
| all on, 127,127 | 2.2174 GHz |
| mean track step at coarse 64 | at most 90 kHz | 71.51 kHz | 78.81 kHz, fast | track | extracted |
| smallest and largest coarse step at fine 64 | 2.709 and 4.658 MHz |

The model's fine steps at coarse 64 run from 65.5 to 76.7 kHz and its rollovers from 0.932 to 1.072 LSB, as the bank's own .ac gives them (`make datasheet`, typ). The run also checks the planted fault tests/faults/coarse_bit6_on_bit5_driver.patch, which wires coarse bit 6's switch gate to bit 5's driver. Bit 6 then switches with bit 5, the step from 63 to 64 reverses, and model_coarse_step must miss (it read -217.2 MHz at typ on a patched copy). model_step cannot see such a slip, because the model's bank runs and its transistor runs read the same netlist.

## Code search

rtl/code_search.sv sets both codes at start-up by counting the LO divided by 16 (lo_div16, from the receiver's divider) over a window of 1024 cycles of a 2 MHz timing reference, 512 us, so one count is worth 31.25 kHz of LO, under half a fine step. It settles coarse from the MSB down with fine at 64, then fine, and moves coarse by one (at most twice) if fine ends outside 32 to 95, so that tracking has room both ways. A last window at the codes found gives the count and the status. A full search takes 15 to 29 windows (7.7 to 14.9 ms) and a fine-only search, which keeps coarse, 8 windows (4.1 ms). done always rises, with no_lo when a window counts below half of the count at 2.2 GHz or the LO does not answer, above_range when codes 0,0 (fine-only: fine 0 at the kept coarse) are still too slow, and below_range when 127,127 (fine-only: fine 127) are still too fast. The window crosses into the lo_div16 domain through two stages, and the count is read only once the close has come back through two more, so the counter is still when read. rtl/haltank_logic.sv adds the fine decoder, and doc/datasheet.rst gives the ports and the firmware sequence.

tb/code_search_tb.sv checks it in Icarus around a behavioural LO whose frequency at each code follows the model's equation with the model's parameters from model_sweep at typ (tb/lo_table.svh, written by `make lo-table` with tools/lo_table.py). The LO's edges are placed at absolute times kept in real arithmetic with a 1 fs precision, because one fine step moves the half-period of lo_div16 by only about 0.1 ps. `make logic` runs it on the RTL in three parts and on the synthesised netlist of kit cells, which counts over a 64-cycle window (the same logic, 500 kHz a count) to keep the gate-level run short, beside the fine decoder's bench on both. Every case passes on both:

| case | RTL, full window |
|---|---|
| targets at 2.40, 2.42, 2.43, 2.44, 2.45, 2.46 and 2.48 GHz | each within one fine step of the target's code, fine in 32 to 95 |
| targets near coarse 0 and 127 | 0,20 and 127,111 |
| targets above all off and below all on | 0,0 with above_range, 127,127 with below_range |
| fine-only at coarse 64, target above fine 0 or below fine 127 | 64,0 with above_range, 64,127 with below_range |
| load 63,110, then 64, then a fine-only search to the frequency before | 64,60, one code from the ideal 59 and the model's landing code |
| a second start and a load while busy | the same codes, count and duration as without them |
| an LO that slows by 3.5 MHz during the search | 63,70, through the branch that moves coarse down |
| reset in the second window | reset values, no unknown output, then a search that lands |
| LO held from reset, LO stopped mid-window, LO at 1 GHz | no_lo |
| every window at least 20 ns after a code change | held (RTL only) |

On the netlist the landings are judged against its coarser count. `make logic` takes about 50 s and 2.8 CPU-minutes on 8 cores. The planted fault tests/faults/range_bits_coarse_only.patch sets the range bits only at codes 0,0 and 127,127, as if every search moved coarse, and logic_bench must miss with it: the two fine-only range cases fail on the RTL and on the netlist.

### Logic flow

`make flow` takes rtl/haltank_logic.sv (the search and the fine decoder) through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME) into build/flow, with flow/config.mk and flow/constraint.sdc. It repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and the SDC derates every delay by 5 % (0.95 early, 1.05 late). ref_clk runs at 500 ns and lo_div16 at 5.85 ns, the LO divided by 16 at 2.73 GHz, the fastest all-off frequency, and the two clocks are asynchronous. The flow bench (tools/flow.py) runs the flow and then times 6_final.odb with each corner's Liberty loaded alone and the flow's SPEF, because the stock reports mix the two corners. From `signoff sim signoff/haltank.toml flow --corner typ`:

| figure | slow | fast |
|---|---|---|
| worst setup slack | 2.786 ns (the 17-bit LO counter) | 4.566 ns |
| worst hold slack | 0.273 ns | 0.104 ns |

The routed block has no routing or antenna violation (5_2_route.json), 792 cells without fill, 90 of them flip-flops, on a core of 155.5 by 151.2 um at 49.6 % utilisation. The flow took 2.5 minutes and 4 CPU-minutes from an empty build/flow, on four threads. doc/haltank_logic.png is drawn from 6_final.gds by `make flow-png`.

![routed code search and fine decoder](doc/haltank_logic.png)

## Drawn fine array

layout/fine_array.py draws the fine array in KLayout from the kit's `nmos` PCell (w = 0.2 um, l = 0.2 um, ng = 1), one instance for every unit, and from the kit's sg13g2_inv_1 for the 18 group drivers. `make layout` writes build/gds/fine_array.gds. doc/fine_array.png is generated by `make layout-png` from the same script.

![fine array layout](doc/fine_array.png)

- The units sit on a grid of 8 columns and 35 rows inside a ring of dummy units and a substrate tap ring on vss. Every dummy has its gate, source and drain on vss, and LVS drops them as shorted dummies.
- Each group's units lie on straight rows, one row at +r and one at -r, and row -r is row r turned through 180 degrees. Every segment and every binary group is therefore centred on the array. b0 has one unit a side, so its two units take the middle columns of row 0.
- Segment rows read p p n n n n p p, so both sides have their centroid on the array's centre line and see the same gradient.
- Each side's gates run on two Metal2 fingers from its own spine, bp from the top and bn from the bottom. A 1.5 um gap with a vss Metal2 line in it separates the p and n columns.
- Apart from rows 0 and 1, rows face each other gate side to gate side, so that bank node metal does not run beside the row wire of the next row. Facing units of one side share one gate contact on a poly bridge across their gap.
- Nine inverters stand on each side of the array, and each group's rows meet its inverter on a Metal2 link track beside the array.

`signoff run signoff/fine_array.toml` (kind analog) checks the layout with the kit's DRC deck, matches it to cells/fine_array.sp with Magic and netgen, extracts its capacitance and runs benches/array_steps.sp on the extracted netlist at typ, slow and fast. The block is 34.7 by 53.3 um (1852 um2).

The wiring capacitance below comes from `signoff extract signoff/fine_array.toml fine_array` (capacitance only).

| net | to vss | to the rows | to the other bank node | to vdd | total |
|---|---|---|---|---|---|
| bp | 19.6 fF | 10.4 fF | 0.41 fF | 0.28 fF | 30.7 fF |
| bn | 17.2 fF | 9.9 fF | 0.41 fF | 0 | 27.5 fF |

Each row carries 3.9 fF (b0) to 23.6 fF (t12) of wiring, of which 0.5 to 0.8 fF goes to each bank node. Most of the rest is coupling between rows, mainly along the link tracks.

The bank nodes carry more than the 20 fF a side we aimed at. Each Metal2 finger costs about 0.075 fF per um (measured by lengthening both fingers by 20 um), so the two fingers of a side account for about 7 fF. Most of the rest is the 127 gate contacts with their bars and the coupling of each gate to its own source and drain. This capacitance is fixed, and it sits in parallel with the fine bank's shunt MIM.

benches/array_steps.sp drives t0..t14 and b0..b2 through 1 kohm, holds bp and bn at 0.9 vdd with a differential test signal, and reads the differential capacitance at 2.4 GHz for each code. From `signoff run signoff/fine_array.toml`, extracted, no mismatch:

| corner | code 0 | code 127 | mean LSB | smallest rollover | largest rollover |
|---|---|---|---|---|---|
| typ | 28.62 fF | 45.40 fF | 0.1322 fF | 0.99993 LSB | 0.99996 LSB |
| slow | 28.42 fF | 44.21 fF | 0.1244 fF | 0.99988 LSB | 0.99992 LSB |
| fast | 28.79 fF | 46.50 fF | 0.1395 fF | 0.99998 LSB | 0.99999 LSB |

The rows are limited to 0.5 and 1.5 LSB. The schematic at typ (`signoff sim signoff/fine_array.toml array_steps --corner typ --schematic`) reads 17.43 fF at code 0 and an LSB of 0.1584 fF. The whole LSB difference comes from the kit's `pre_layout` switch, which the extracted netlist sets to 0. With it set back to 1, the extracted netlist gives 0.1584 fF again (run directly in ngspice at typ). The mismatch of the units is covered by the fine_dnl rows of the oscillator's configuration.

signoff/fine_array.toml also plants tests/faults/b2_unit_on_bn.patch, which moves one b2 unit's gate onto bn, and LVS must refuse it.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. `make test` runs the pytest cases and then `signoff run` on each configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, with its reason, and the design is not signed off.

signoff/haltank.toml is of kind models and includes signoff/haltank.limits.toml, a copy of the locked limits that is never edited here. Its leaf cells are listed in [library], and the parents (fine_bank, haltank) are included by the decks. fine_array has its layout key there, so every bench simulates the extracted array. signoff/fine_array.toml, of kind analog, judges the drawn array alone.

Still open, as signoff/pending lists: the frequency settling of the oscillator benches' window, which four recorded attempts have not closed and which the 0.5 mA bias made larger (200 to 580 ppm). It is the project's own item and no row of the specification reads it. Both stretch rows, the phase noise and the drift, are met at every corner.

## Building

| command | what it does |
|---|---|
| `make` | synthesises the fine decoder, draws the fine array, compiles the model and runs `make datasheet`; on a clean clone with an empty HOME it took 3.9 minutes and 26.5 CPU-minutes at 0.5 mA (b3a2a66), and left the tree as committed |
| `make model` | compiles model/haltank_model.va with OpenVAF to build/haltank_model.osdi |
| `make decoder` | Yosys synthesis of rtl/fine_decoder.sv to sg13g2 cells, written to build/fine_decoder.sp in the kit's port order by tools/spice_netlist.py |
| `make logic` | the Icarus testbenches of the fine decoder (tb/fine_decoder_tb.sv) and of the code search (tb/code_search_tb.sv), each on the RTL and on the synthesised netlist, side by side |
| `make lo-table` | reruns model_sweep at typ and rewrites tb/lo_table.svh, the code search bench's tank, from its parameters |
| `make results` | code sweeps and start-up at typ |
| `make datasheet` | the model's code sweeps and its fine steps over 20 mismatch samples at typ; writes doc/model_sweep_typ.csv, doc/model_dnl_typ.csv and two plots |
| `make datasheet-table` | writes doc/datasheet_results.rst, the datasheet's results table, from build/signoff/haltank/spec/values.csv of the last whole signoff run |
| `make step-check` | step-halving record of every oscillator bench |
| `make hop` | the coarse hop from 63 to 64 on transistors at typ, with the model's landing code (HOP_FINE names another); writes doc/hop_typ.csv and doc/hop_typ.png |
| `make settle-check` | window against late readings of cover_off and track, and the frequency settling time after enable, at each corner; writes doc/settle_check.csv |
| `make crossed` | short benches at the crossed corners, outside CI; writes doc/crossed_corners.csv |
| `make layout` | draws the fine array to build/gds/fine_array.gds with $PYTHON_EXE, a Python with the klayout module |
| `make layout-png` | also redraws doc/fine_array.png |
| `make test` | pytest, then `signoff run` on every configuration |

The tools are the ones on the build machine: ngspice with the kit's OSDI models, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic and Netgen (through signoff), and KLayout's Python module in $PYTHON_EXE. The PDK is found under PDK_ROOT (default /opt/pdk). The Python packages (NumPy, pytest, matplotlib) are pinned in requirements.txt, which `make` and .ci/run install.

## Documents

- doc/datasheet.rst: the datasheet for placing the IP in a receiver, with its pins, operating range, results at the three corners, the code search's interface and timing, tracking guidance and the model's limits. Its results table, doc/datasheet_results.rst, is generated by `make datasheet-table` from the last whole `signoff run signoff/haltank.toml`.
- doc/design_review.rst: the design review of the architecture, with each case, its fix and the run that covers it.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/crossed_corners.rst: the short benches at the crossed corners.
- doc/settle_check.csv, doc/step_check.csv, doc/sweep_typ.csv, doc/model_sweep_typ.csv, doc/model_dnl_typ.csv, doc/hop_typ.csv: records written by their make targets.
