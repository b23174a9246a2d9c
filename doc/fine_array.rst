Drawn fine array
================

layout/fine_array.py draws the fine array in KLayout from the kit's ``nmos``
PCell (w = 0.2 um, l = 0.2 um, ng = 1), one instance for every unit, and
from the kit's sg13g2_inv_1 for the 18 group drivers. ``make layout`` writes
build/gds/fine_array.gds, and ``make layout-png`` draws doc/fine_array.png
from the same script.

.. figure:: fine_array.png

   The fine array layout, 34.7 by 53.3 um. ``make layout-png``.

- The units sit on a grid of 8 columns and 35 rows inside a ring of dummy
  units and a substrate tap ring on vss. Every dummy has its gate, source
  and drain on vss, and LVS drops them as shorted dummies.
- Each group's units lie on straight rows, one row at +r and one at -r, and
  row -r is row r turned through 180 degrees. Every segment and every binary
  group is therefore centred on the array. b0 has one unit a side, so its
  two units take the middle columns of row 0.
- Segment rows read p p n n n n p p, so both sides have their centroid on
  the array's centre line and see the same gradient.
- Each side's gates run on two Metal2 fingers from its own spine, bp from
  the top and bn from the bottom. A 1.5 um gap with a vss Metal2 line in it
  separates the p and n columns.
- Apart from rows 0 and 1, rows face each other gate side to gate side, so
  that bank node metal does not run beside the row wire of the next row.
  Facing units of one side share one gate contact on a poly bridge across
  their gap.
- Nine inverters stand on each side of the array, and each group's rows meet
  its inverter on a Metal2 link track beside the array.

``signoff run signoff/fine_array.toml`` (kind analog) checks the layout with
the kit's DRC deck, matches it to cells/fine_array.sp with Magic and netgen,
extracts its capacitance and runs benches/array_steps.sp on the extracted
netlist at typ, slow and fast. The block is 34.7 by 53.3 um (1852 um2).
The configuration also plants tests/faults/b2_unit_on_bn.patch, which moves
one b2 unit's gate onto bn, and LVS must refuse it.

Wiring capacitance
------------------

From ``signoff extract signoff/fine_array.toml fine_array`` (capacitance
only):

.. list-table::
   :header-rows: 1

   * - Net
     - To vss
     - To the rows
     - To the other bank node
     - To vdd
     - Total
   * - bp
     - 19.6 fF
     - 10.4 fF
     - 0.41 fF
     - 0.28 fF
     - 30.7 fF
   * - bn
     - 17.2 fF
     - 9.9 fF
     - 0.41 fF
     - 0
     - 27.5 fF

Each row carries 3.9 fF (b0) to 23.6 fF (t12) of wiring, of which 0.5 to
0.8 fF goes to each bank node. Most of the rest is coupling between rows,
mainly along the link tracks.

The bank nodes carry more than the 20 fF a side we aimed at. Each Metal2
finger costs about 0.075 fF per um (measured by lengthening both fingers by
20 um), so the two fingers of a side account for about 7 fF. Most of the
rest is the 127 gate contacts with their bars and the coupling of each gate
to its own source and drain. This capacitance is fixed, and it sits in
parallel with the fine bank's shunt MIM.

Unit steps
----------

benches/array_steps.sp drives t0..t14 and b0..b2 through 1 kohm, holds bp
and bn at 0.9 vdd with a differential test signal, and reads the
differential capacitance at 2.4 GHz for each code. From ``signoff run
signoff/fine_array.toml``, extracted, no mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 127
     - Mean LSB
     - Smallest rollover
     - Largest rollover
   * - typ
     - 28.62 fF
     - 45.40 fF
     - 0.1322 fF
     - 0.99993 LSB
     - 0.99996 LSB
   * - slow
     - 28.42 fF
     - 44.21 fF
     - 0.1244 fF
     - 0.99988 LSB
     - 0.99992 LSB
   * - fast
     - 28.79 fF
     - 46.50 fF
     - 0.1395 fF
     - 0.99998 LSB
     - 0.99999 LSB

The rows are limited to 0.5 and 1.5 LSB. The schematic at typ
(``signoff sim signoff/fine_array.toml array_steps --corner typ
--schematic``) reads 17.43 fF at code 0 and an LSB of 0.1584 fF. The whole
LSB difference comes from the kit's ``pre_layout`` switch, which the
extracted netlist sets to 0. With it set back to 1, the extracted netlist
gives 0.1584 fF again (run directly in ngspice at typ). The mismatch of the
units is covered by the fine_dnl rows of the oscillator's configuration.
