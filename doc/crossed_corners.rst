Crossed corners
===============

The locked corners tie each process corner to one supply, temperature and
passive corner: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs) and fast
(ff, 1.32 V, 70 C, bcs). The specification allows any supply from 1.08 to
1.32 V, any temperature from 0 to 70 C, the process corners tt, ss, ff, sf and
fs, and the passive corners wcs and bcs. We ran the short benches of each
block once at the crossings that the locked corners leave out. These runs are
outside CI and gate nothing, and the locked corners are unchanged.

The first table below was made on the first cut: schematic simulations
through `signoff sim` with the kit's junction areas, the estimated wire loads
in the cells and the schematic fine array, with the oscillator benches read
over 3 to 9 ns after a large start-up kick. The coverage ends were run again
on the final design (drawn and extracted fine array, settled start) and are
given in their own section.

Crossings
---------

tools/crossed_corners.py writes build/crossed.toml, which includes
signoff/haltank.toml and adds one corner per crossing and, on the first cut, the cover_off_late
bench. `signoff validate` accepts it, and `signoff sim` runs its benches at
the added corners like the locked ones.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temp (C)
     - Passives
     - Oscillator benches
   * - ss_wcs_cold_high
     - ss
     - 1.32
     - 0
     - wcs
     - cover_off, lo
   * - ff_bcs_hot_low
     - ff
     - 1.08
     - 70
     - bcs
     - cover_on, lo
   * - sf_typ_cold_low
     - sf
     - 1.08
     - 0
     - typ
     - cover_off, lo
   * - sf_typ_hot_low
     - sf
     - 1.08
     - 70
     - typ
     - startup, cover_on, lo
   * - fs_typ_cold_low
     - fs
     - 1.08
     - 0
     - typ
     - cover_off, lo
   * - fs_typ_hot_low
     - fs
     - 1.08
     - 70
     - typ
     - startup, cover_on, lo
   * - ss_bcs_hot_low
     - ss
     - 1.08
     - 70
     - bcs
     - cover_on, lo
   * - ss_bcs_hot_high
     - ss
     - 1.32
     - 70
     - bcs
     - cover_on
   * - ff_wcs_cold_low
     - ff
     - 1.08
     - 0
     - wcs
     - cover_off
   * - ff_wcs_cold_high
     - ff
     - 1.32
     - 0
     - wcs
     - cover_off

The bank and buffer benches (span, fine_dnl with `--samples 0`, buffer_loop
and buffer_start) run at the first eight crossings. The coverage and start-up
benches run at the crossing's own temperature only (`--at temp=0` or
`--at temp=70`).

Coverage runs at the end that can miss. The all-on limit is hurt by a light
tank and heat, so all-on runs at 70 C where the MIMs are bcs or typical. The
all-off limit is hurt by a heavy tank and cold, so all-off runs at 0 C where
they are wcs or typical. For the passives set against the transistors (ss with
bcs, ff with wcs) the worse supply was not clear beforehand. The span bench
moves the banks by less than 1 fF between 1.08 and 1.32 V, while the core's
swing grows with the supply, so coverage runs at both supplies there:

- All-on at ss, bcs, 70 C is worse at 1.08 V (2.3317 GHz, against 2.3251 GHz
  at 1.32 V).
- All-off at ff, wcs, 0 C is worse at 1.32 V (2.5547 GHz, against 2.5609 GHz
  at 1.08 V). The tank swings 1.54 Vpp there against 1.51 Vpp, and the larger
  swing adds capacitance.

At the heaviest all-off crossing the first cut's cover_off deck was also read
over 24 to 30 ns with a deck of its own, because its 3 to 9 ns window read
high. The oscillator benches now start from a settled state, which made that
deck unnecessary, and it was removed.

Results
-------

doc/crossed_corners.csv holds every figure with its limit and verdict. Every
locked row that these benches print is met at every crossing as signoff reads
it, from the 3 to 9 ns window. The all-off frequency read late at ff, wcs, 1.32 V and 0 C misses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Crossing
     - Worst at the locked corners
   * - coverage_all_on
     - at most 2.35 GHz
     - 2.3317 GHz
     - ss_bcs_hot_low
     - 2.2992 GHz, fast 70 C
   * - coverage_all_off
     - at least 2.55 GHz
     - 2.5547 GHz
     - ff_wcs_cold_high
     - 2.5979 GHz, slow 0 C
   * - coverage_all_off, read over 24 to 30 ns
     - at least 2.55 GHz
     - 2.5460 GHz, missed
     - ff_wcs_cold_high
     - not run
   * - startup
     - at most 40 ns
     - 6.36 ns
     - fs_typ_hot_low
     - 11.7 ns, slow 70 C
   * - function_drive
     - at least 90 % of vdd
     - 99.5 %
     - ss_bcs_hot_low
     - 101 %, fast
   * - fine_span
     - at least 2
     - 2.30
     - ss_wcs_cold_high
     - 2.23, slow
   * - track_dnl_low, no mismatch
     - at least 0.5 LSB
     - 0.92 LSB
     - ff_bcs_hot_low
     - 0.92 LSB
   * - track_dnl_high, no mismatch
     - at most 1.5 LSB
     - 1.08 LSB
     - ff_bcs_hot_low
     - 1.09 LSB
   * - buffer_stability
     - at least 45 deg
     - 75.2 deg
     - ss_wcs_cold_high
     - 76.3 deg, typ
   * - buffer_startup
     - at most 40 ns
     - 3.60 ns
     - ff_wcs_cold_low
     - 3.2 ns, slow
   * - tail V_SD over V_DS,sat
     - at least 50 mV
     - 102 mV
     - ss_bcs_hot_low
     - 92 mV, slow
   * - fine unit gate peak
     - at most 1.5 V
     - 1.370 V
     - ss_wcs_cold_high
     - 1.33 V, fast

The locked column comes from `signoff run signoff/haltank.toml` as listed in
the README. The last two rows are the design's own bounds (the tail's headroom
and the lv devices' 1.5 V rating), not locked rows. Power is specified at typ
only, and the crossings draw 1.24 to 1.66 mW against its 4.6 mW limit.

Both coverage ends sit closer to their limits at the crossings than at the
locked corners. The thinner oxide of ff adds gate capacitance in the core pair
and the fine units, and wcs adds 10 % to the MIMs, so ff with wcs is the
heaviest tank. The slow corner pairs wcs with the thicker oxide of ss, which
partly cancels. At 1.32 V, 0 C and wcs, all-off reads 2.5547 GHz at ff against
2.5910 GHz at ss. In the same way ss with bcs is the lightest tank, and all-on
at 1.08 V, 70 C and bcs reads 2.3317 GHz at ss against 2.3052 GHz at ff.

All-off coverage at ff, wcs, 1.32 V, 0 C
----------------------------------------

The cover_off bench reads 2.5547 GHz at this crossing, 0.18 % over the limit.
The 3 to 9 ns window still reads high, as noted under frequency settling in
signoff/pending, and the late window reads 2.5460 GHz, 0.16 % under it. The
coverage window itself is narrow. The heaviest all-off tank and the lightest
all-on tank leave 2.5460/2.3317 = 1.092 between them, against the 2.55/2.35 =
1.085 that the limits need.

A trim of the padding MIM in cells/haltank.sp from 13.5 um to 13.36 um
(276 to 270 fF at typical) centred the window and was tried on the first cut.
Each figure below is one `signoff sim` run on the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - cover_off over 24 to 30 ns, ff, wcs, 1.32 V, 0 C
     - 2.5460 GHz
     - 2.5577 GHz
   * - cover_off, same crossing
     - 2.5547 GHz
     - 2.5666 GHz
   * - cover_on, ss, bcs, 1.08 V, 70 C
     - 2.3317 GHz
     - 2.3394 GHz
   * - cover_on, locked fast, 70 C
     - 2.2992 GHz
     - 2.3066 GHz

The trim was not kept. Drawing the fine array took the shunt MIM of the fine
bank from 181 to 123 fF, which removes about 6.7 fF from the tank at all off,
as much as the trim did. Both together would have moved the lightest all-on
tank to within a few MHz of 2.35 GHz.

Coverage ends on the final design
---------------------------------

The four crossings of the passives against the transistors were run again on
the final design, with the drawn fine array extracted, the 123 fF shunt MIM,
the 13.5 um padding and the settled start of the oscillator benches, by
`make crossed CROSSING=ss_bcs_hot_low,ss_bcs_hot_high,ff_wcs_cold_low,ff_wcs_cold_high`
(13 runs, 31.8 CPU-minutes, 14.5 minutes of wall time on a shared machine).
Their rows in doc/crossed_corners.csv are from that run, and the rows of the
other crossings are still the first cut's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Final design
   * - ss, bcs, 1.08 V, 70 C
     - coverage, all caps on
     - at most 2.35 GHz
     - 2.3425 GHz
   * - ss, bcs, 1.32 V, 70 C
     - coverage, all caps on
     - at most 2.35 GHz
     - 2.3351 GHz
   * - ff, wcs, 1.08 V, 0 C
     - coverage, all caps off
     - at least 2.55 GHz
     - 2.5662 GHz
   * - ff, wcs, 1.32 V, 0 C
     - coverage, all caps off
     - at least 2.55 GHz
     - 2.5593 GHz
   * - ss, bcs, 1.08 V, 70 C
     - fine span
     - at least 2
     - 2.61
   * - ff, wcs, 1.08 V, 0 C
     - fine span
     - at least 2
     - 2.46

Both ends are met and keep about 0.3 % each. The window between the lightest
all-on tank and the heaviest all-off tank is 2.5593/2.3425 = 1.093 against
the 1.085 that the limits need, so there is little left to trade between
them. At ss, bcs, 1.08 V and 70 C the lo bench also gives 100.8 % of vdd of
LO swing, 102 mV of tail margin and a peak unit gate voltage of 1.16 V.

Not run
-------

- track, drift and pnoise, which are not the short benches of their blocks.
  Track is two transients and drift and pnoise are stretch rows.
- fine_dnl with mismatch. It runs with `--samples 0`, so its rollover steps
  carry no mismatch.
- All-on at the cold crossings and at wcs, and all-off at the hot crossings
  and at bcs. Those tanks sit further from the limit that can miss.
- Start-up except at sf and fs at 70 C. Hot start-up was the slower one at typ
  and slow, ff has more gm than the skewed corners at the same supply, and
  ss at 1.32 V has more headroom than the locked slow corner.
- lo at ff, wcs. The passives move only the tank there, which cover_off
  covers, and ff_bcs_hot_low runs lo at the same process and supply.
- The late all-off window anywhere but ff_wcs_cold_high, and any late all-on
  window. Settling lowers the frequency, so the 3 to 9 ns window of the all-on
  rows is on the safe side.
- The logic bench, which has no corners.

Running
-------

`make crossed` runs every crossing, at most three `signoff sim` runs at once,
and writes doc/crossed_corners.csv. `make crossed CROSSING=a,b` reruns the
named crossings and keeps the table's other rows. The table was made by one
full `make crossed` run of the first eight crossings (49 runs, 58.5
CPU-minutes, 19.5 minutes of wall time on a shared machine), then
`make crossed CROSSING=ss_bcs_hot_high,ff_wcs_cold_high` (4.5 CPU-minutes)
and `make crossed CROSSING=ff_wcs_cold_high` once cover_off_late was added
(9.3 CPU-minutes, 7.2 minutes). An oscillator transient took 2 to
2.5 minutes of wall time, start-up about 5.5 and the late window 7.
