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

Every pin leaves at the block's left edge (``SIDE``), on metal 3 but VSS. In
``sqrt_extractor`` the decoder stands right of the offset DAC, whose line
verticals are at the DAC's right end, so the pins face the lines across a
2.6 um gap and reach them on metal 4. The heights are those of the pins'
centres from the outline's bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 50

   * - Pin
     - Direction
     - Height
     - Function
   * - TOS0, TOS1, TOS3
     - input
     - 5.42, 17.32, 6.12 um
     - offset code bits, 5 V logic
   * - TOS2, TOS4
     - input
     - 16.62, 6.82 um
     - code bits, and also the DAC's switch lines COL3 and row 1 full
   * - FULL0, FULL2
     - output
     - 4.02, 4.72 um
     - row 0 full (TOS >= 8), row 2 full (TOS >= 24)
   * - COL0, COL1, COL2
     - output
     - 7.52, 20.12, 3.32 um
     - column lines 0 to 2
   * - COL4, COL5, COL6
     - output
     - 19.42, 18.72, 18.02 um
     - column lines 4 to 6
   * - VDD
     - supply
     - 12.42 um
     - metal 3, from the n-tap ring
   * - VSS
     - ground
     - 0.6 to 1.6 um
     - metal 1, the substrate ring's left side

TOS2 and TOS4 have one pin each. Since the inputs leave at the same edge as the
outputs, the DAC takes them there and a second pin shape would add nothing.

Layout
------

The gates are drawn by ``logic.draw_rows`` in two rows of 13 and 14 columns
under one n-well, with one n-tap ring and its bar and one substrate ring (see
the primitive library, section Rows of gates). A search over orders that
counted the track levels of the two channels chose the gates' order and the
row each pin leaves from (``PIN_ROWS``), with the pins at the right edge. That
order needed 8 levels in the lower channel and 7 in the upper one. With the
pins at the left edge we reverse each row (``ROWS``), which keeps every gate
as near the pins as before and needs 9 and 7 levels (16). The searched order
itself would need 11 and 9 at the left edge. Six nets (TOS0, TOS1, NT2, NLOW,
NLOW2 and NCOL2) are used in both rows and cross on metal 4.

The drawn outline is 25.56 um wide and 23.44 um high (599 um2), as
``tos_decoder.draw_into`` gives it in a probe cell. The last sign-off figure
for the cell was 619.6 um2
(``signoff run signoff/sqrt_extractor.toml --only drc,lvs``), the bounding box
of the GDS, where the high-voltage marker and the substrate ring's p+ implant
reach about 0.2 um beyond the outline. Drawn as single gates with their own
rings, the 16 gates would take 1,251 um2 (the sample cells' areas in
sign-off) before any wiring between them. In the extractor the block's top
edge is level with the offset DAC's, and its left side, which carries the
pins, is the shorter side by 2.1 um.

The layout check counts the nfets and pfets of each gate and the reach of
every device to its tap. In rows each device keeps the reach of a single gate,
about 2.5 um against 15 um. Inside ``sqrt_extractor`` the check is given the
decoder's outline as ``within``, so it counts only the decoder's devices.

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

On the extracted netlist of the earlier layout, with the pins at the right
edge, the row was met at all five corners with no wrong code. There is no
recorded bench result on the present layout. On the schematic, with XC2
changed from a NAND2 to a NOR2, the bench counts 16 wrong codes, the codes
where NT2 and NLOW differ, as a unit test checks.
