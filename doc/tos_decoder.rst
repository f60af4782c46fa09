===================
Offset code decoder
===================

The decoder turns the offset code TOS[4:0] into the switch lines of the
offset DAC's 31 units, decoded as 4 rows by 8 columns. Unit k = 8r + c
conducts when k < TOS, that is when its row is full or when the row below it
is full and its column line is on. The row lines are FULL0 (TOS >= 8), TOS4
itself (TOS >= 16) and FULL2 (TOS >= 24), and the column lines COL0 to COL6
are on when the low three bits of TOS exceed c, with TOS2 itself standing for
COL3. The gates and their nets are the list ``GATES`` in
``liroot/cells/tos_decoder.py``, and ``lines_at(code)`` evaluates them. A unit
test runs the DAC's own switch networks (``offset_dac.conducts``) on those
lines and finds exactly the units under the code on at every code.

The decoder has 16 gates of the library's 5 V logic: four of the row lines,
and twelve of the column lines, with 27 nfets and 27 pfets in all.

Ports
-----

Every pin leaves at the block's right edge, on metal 3 but VSS, so the
decoder can stand with that edge towards the DAC's array and be reached from
there alone. The heights are from the outline's bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 50

   * - Pin
     - Direction
     - Height
     - Function
   * - TOS0, TOS1, TOS3
     - input
     - 3.32, 17.32, 4.72 um
     - offset code bits, 5 V logic
   * - TOS2, TOS4
     - input
     - 19.42, 6.82 um
     - code bits, and also the DAC's switch lines COL3 and row 1 full
   * - FULL0, FULL2
     - output
     - 8.22, 6.12 um
     - row 0 full (TOS >= 8), row 2 full (TOS >= 24)
   * - COL0, COL1, COL2
     - output
     - 7.52, 18.02, 4.02 um
     - column lines 0 to 2
   * - COL4, COL5, COL6
     - output
     - 16.62, 18.72, 15.92 um
     - column lines 4 to 6
   * - VDD
     - supply
     - 11.72 um
     - metal 3, from the n-tap ring
   * - VSS
     - ground
     - 0.6 to 1.6 um
     - metal 1, the substrate ring's right side

TOS2 and TOS4 have one pin each. Since the inputs leave at the same edge as the
outputs, the DAC takes them there and a second pin shape would add nothing.

Layout
------

The gates are drawn by ``logic.draw_rows`` in two rows of 13 and 14 columns
under one n-well, with one n-tap ring and its bar and one substrate ring (see
the primitive library, section Rows of gates). The order of the gates in the
rows (``ROWS``) and the row each pin leaves from (``PIN_ROWS``) were chosen by
a search over orders that counted the track levels of the two channels. The
order used needs 8 levels in the lower channel and 7 in the upper one, while
the first order we drew, with the row-line gates together, needed 10 in each.
Six nets (TOS0, TOS1, NT2, NLOW, NLOW2 and NCOL2) are used in both rows and
cross on metal 4.

The drawn outline is 25.56 um wide and 22.74 um high (581 um2). Sign-off
reports 601 um2, the bounding box of the GDS, where the high-voltage marker
and the substrate ring's p+ implant reach 0.22 um beyond the outline. Drawn as single gates with their own rings, the
16 gates would take 1,251 um2 (the sample cells' areas in sign-off) before
any wiring between them. The block fits in a column 30 um wide beside the
DAC's array, with its pins on its right side, which is the shorter side by
2.8 um.

The layout check counts the nfets and pfets of each gate and the reach of
every device to its tap (the farthest is 2.455 um, against 15 um).

.. image:: ../build/pictures/tos_decoder.png

Testbench
---------

The bench ``python3 -m liroot.bench.decoder`` runs one DC sweep of the
extracted cell at the corner signoff gives. A source CODE is swept from 0 to
31 in whole steps, and a behavioural source puts each bit of the code on its
TOS input at VSS or VDD. At every code each output is read as a one above 90 %
of VDD and a zero under 10 %, as in the gates' own benches, and compared with
``lines_at``. The bench prints ``wrong_codes``, the number of codes at which
any output is off, and the row ``decoder_truth`` requires none at every
corner. A table that lacks a column, holds other codes than 0 to 31 once each,
or has an input off its rail fails the bench.

On the extracted netlist the row is met at all five corners with no wrong
code. On the schematic, with XC2 changed from a NAND2 to a NOR2, the bench
counts 16 wrong codes, the codes where NT2 and NLOW differ, as a unit test
checks.
