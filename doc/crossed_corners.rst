Crossed corners
===============

The locked corners tie each process corner to one supply, temperature and
passive corner: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs) and fast
(ff, 1.32 V, 70 C, bcs). The specification allows any supply from 1.08 to
1.32 V, any temperature from 0 to 70 C, the process corners tt, ss, ff, sf and
fs, and the passive corners wcs and bcs. We ran the short benches of each
block once at the crossings that the locked corners leave out. These runs are
outside CI and gate nothing, and the locked corners are unchanged.

Every figure here is from the design at 0.5 mA (amplitude code 4), with the
drawn fine array extracted and the coarse bank with its rest-biased off
plates, before the sleep switches and the enable kick's cancellation. Those
changed the locked corners' figures by under 0.01 % in frequency and have
not been run at the crossings. The start-up times here are from the
start-up bench's earlier start, 1 mV held across the tank in its operating
point, which left about 110 uA in the inductor. At the locked corners the
present start, 1 mV with no current in the inductor, reads 1.6 to 2.5 ns
longer. The oscillator benches start as signoff runs them
(two settling passes, read over 1 to 6 ns), whose window reads 200 to
580 ppm below the same run read over 24 to 29 ns at the locked corners
(doc/settle_check.csv), about a twentieth of the coverage margins below. The
first cut's runs, and what they found, are summarised at the end.

Crossings
---------

tools/crossed_corners.py writes build/crossed.toml, which includes
signoff/haltank.toml and adds one corner per crossing. `signoff validate`
accepts it, and `signoff sim` runs its benches at the added corners like the
locked ones.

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

- All-on at ss, bcs, 70 C is worse at 1.08 V (2.3270 GHz, against 2.3190 GHz
  at 1.32 V).
- All-off at ff, wcs, 0 C is worse at 1.32 V (2.5773 GHz, against 2.5837 GHz
  at 1.08 V). The larger swing at the higher supply adds capacitance.

Results
-------

doc/crossed_corners.csv holds every figure with its limit and verdict, from
one `make crossed` run of all ten crossings at 0.5 mA (51 runs,
38.2 CPU-minutes, 12.8 minutes of wall time on a machine shared with the
settling check, the hop run and the model's benches). Every locked row that these benches print is met at every
crossing, and so are the design's own bounds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Crossing
   * - coverage_all_on
     - at most 2.35 GHz
     - 2.3270 GHz
     - ss_bcs_hot_low
   * - coverage_all_off
     - at least 2.55 GHz
     - 2.5773 GHz
     - ff_wcs_cold_high
   * - startup
     - at most 40 ns
     - 5.08 ns
     - sf_typ_hot_low
   * - function_drive
     - at least 90 % of vdd
     - 96.6 %
     - ss_bcs_hot_low
   * - fine_span
     - at least 2
     - 2.37
     - ss_wcs_cold_high
   * - track_dnl_low, no mismatch
     - at least 0.5 LSB
     - 0.930 LSB
     - ff_bcs_hot_low
   * - track_dnl_high, no mismatch
     - at most 1.5 LSB
     - 1.075 LSB
     - ff_bcs_hot_low
   * - buffer_stability
     - at least 45 deg
     - 78.4 deg
     - sf_typ_cold_low
   * - buffer_startup
     - at most 40 ns
     - 6.10 ns
     - ff_wcs_cold_low
   * - coarse_plate_rating
     - at most 1.5 V
     - 1.135 V
     - ff_wcs_cold_high
   * - tail V_SD over V_DS,sat
     - at least 50 mV
     - 144 mV
     - ss_bcs_hot_low
   * - fine unit gate peak
     - at most 1.5 V
     - 1.353 V
     - ss_wcs_cold_high

The README's results table gives the same rows at the locked corners.
coarse_plate_rating is a row of the project's own configuration, and the last
two rows are design bounds that only this table holds (the tail's headroom
and the lv devices' 1.5 V rating). Power is specified at typ only, and the
crossings draw 0.93 to 1.28 mW against its 4.6 mW limit.

Both coverage ends sit closer to their limits at the crossings than at the
locked corners, each with about 1 % to spare (at 0.8 mA it was about
0.3 %). The thinner oxide of ff adds gate capacitance in the core pair and
the fine units, and wcs adds 10 % to the MIMs, so ff with wcs is the
heaviest tank. The slow corner pairs wcs with the thicker oxide of ss, which
partly cancels (2.6154 GHz all off at ss, wcs, 1.32 V, 0 C). In the same way
ss with bcs is the lightest tank. The window between the lightest all-on
tank and the heaviest all-off tank is 2.5773/2.3270 = 1.108 against the
2.55/2.35 = 1.085 that the limits need. It was 1.093 at 0.8 mA. We read the
wider window as the running core's capacitance moving less with supply and
process at the edge of current limiting; it was not split by block at the
crossings.

The first cut
-------------

The first cut ran the eight first crossings on the schematic fine array, with
the oscillator benches read over 3 to 9 ns after a large start-up kick. Every
row was met in that window, but all off at ff, wcs, 1.32 V and 0 C read
2.5547 GHz there and 2.5460 GHz over 24 to 30 ns, under the limit. A trim of
the padding MIM from 13.5 to 13.36 um mended it on the first cut and was not
kept, because drawing the fine array took the fine bank's shunt MIM from 181
to 123 fF, which removed about as much from the tank.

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
- A late window at any crossing. The settling record of the locked corners is
  in doc/verification.rst (Frequency settling).
- The logic bench, which has no corners.

Running
-------

`make crossed` runs every crossing, at most three `signoff sim` runs at once,
and writes doc/crossed_corners.csv. `make crossed CROSSING=a,b` reruns the
named crossings and keeps the table's other rows, and
`python3 tools/crossed_corners.py --table` writes the table again from the
runs in build/crossed.
