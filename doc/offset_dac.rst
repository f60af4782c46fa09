==========
Offset DAC
==========

The offset DAC sinks the offset trim current from IOUT. It holds 48 equal
nfet units of 5 x 0.5/19 in series, all with their gates on GD and their
sources on VSS. 31 of them are the code units (drains D0 to D30) and 17 form
the DAC's diode (drains on GD), which the trims' reference feeds, so a unit
carries IREF / 102 = 0.098 uA. Each code unit reaches the shared node S
through one to three small switches (nfet 0.42/0.5) whose gates are the lines
of the TOS decoder, and one cascode XCD (4/4, gate on VCD) joins S to IOUT.
Unit k conducts when k < TOS. The netlist function ``netlist()`` and
``switches(k)`` in ``liroot/cells/offset_dac.py`` are the design, and the
layout draws exactly those devices.

.. list-table:: Ports
   :header-rows: 1
   :widths: 32 20 48

   * - Port
     - Pin
     - Function
   * - FULL0, TOS4, FULL2
     - metal 3, top edge
     - row lines of the decoder (rows 0, 1 and 2 full)
   * - COL0, COL1, COL2, TOS2, COL4, COL5, COL6
     - metal 3, top edge
     - column lines of the decoder
   * - GD
     - metal 3, bottom edge
     - the units' common gate and the diode's drain, fed by the reference
   * - VCD
     - metal 3, bottom edge
     - the cascode's gate, the reference's IREF node
   * - IOUT
     - metal 3, bottom edge
     - the cascode's drain, the extractor's output
   * - VSS
     - metal 3, bottom edge
     - sources, substrate ring and dummies

Layout
======

The units are one column of the current-unit array primitive, 48 rows of one
unit, each row with a one-finger dummy of 0.5/1 at both ends
(``DUMMY_LENGTH``). A dummy only has to keep the end unit's neighbouring gate
edge, and a short one does that as well as one of 19 um. The array's instance
names carry the prefix OFF (``PREFIX``), so the units are OFFU_0 to OFFU_30 and
the diode's units OFFDIODE_0 to OFFDIODE_16. The reference's array uses REF,
so the two arrays can stand in one cell and each check reads only its own
instances.

The diode's units are interleaved with the code units (``diode=17``), so the
diode takes rows 1, 4, 7 and so on over the whole column and its centroid sits
38 nm (half a row pitch over 17) above the array's centre. The code units keep
the point symmetric pairs of their switching order, so their gradient sums are
zero after every even code. The odd codes carry the offset of the last unit,
up to 23.5 row pitches against 15.5 without the interleave, and the last unit
(code 31) sits next to the centre. The orders and sums are in the primitive's
document. The array's VSS rail is on the ring's left side, next to GD's
metal 3 vertical, and every diode unit has its drain tied to its gate on
metal 1.

The switches sit in a narrow column at the array's right side, one device a
code unit in that unit's row. The fingers of one unit share their strips, from
the left: S, XSF, D, XSC, S or M, XSR, S. A unit of row 3 of the decoder has no
XSF and starts one finger later, and units 7 and 15 have XSF alone. The drain
runs on metal 3 from the unit's pad straight across the right dummy to the
switch's second strip. Each gate goes up to its own metal 2 height and across
to its line, and the ten lines are metal 3 verticals right of the switches
that run up to the block's top edge. The sources join two metal 1 verticals
at the column's sides. They are broken at each tap bar and bridged over it on
metal 2, which also joins the two sides.

The cascode stands at the bottom of the column under the line verticals. Its
drain strip is under IOUT's metal 3 vertical, which runs down to the bottom
edge, and its source strip is joined to the S vertical on metal 1. Its gate
contact drops below the bottom row and runs left on metal 1 to a via stack
below the switches' drains. The stack ends on metal 3, and VCD runs down from
it on metal 3 to the bottom edge, left of the line verticals. GD's vertical
and the VSS vertical over the ring's left side also run down over the ring's
bottom side to the edge. In ``sqrt_extractor`` the bottom edge faces the
routing band under the DAC, and the decoder's lines come in from the right on
metal 4 to the upper part of the line verticals. The switches are 1.1 um
from the dummies, because the thick-oxide markers of devices between 0.37 um
and 1.07 um apart violate hvi.2.

One substrate ring goes around the whole block, with two tap bars across it
after rows 15 and 31. They keep every unit within 15 um of a tap (LU.2 and
LU.3), which a ring around 48 rows alone does not. The gaps are symmetric
about the centre, so the pairs stay point symmetric.

Area and shape
==============

``python3 -m liroot.cells.offset_dac`` prints the drawn outline, over the
ring's outer edge: 113.145 by 67.810 um, 7,672 um2. Sign-off's
``offset_dac.area_um2`` is the bounding box of the GDS, which takes in the
implants around the ring and is somewhat larger. It has not been measured on
this drawing. The array alone, as the primitive draws 48 rows of one with the
two tap bars and short dummies, is 103.1 by 67.8 um, and the switches and the
cascode add 10.1 um to the width. With dummies as long as the units the array
is 139.1 um wide.

The architecture budgets 9,000 um2 for the offset DAC with its decoder and
switches. The drawn outlines come to about 7,672 + 599 um2 with the decoder
(Offset code decoder, section Layout), so the block is now within its budget,
with some 700 um2 to spare before the implants are counted.

Verification
============

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``signoff run signoff/sqrt_extractor.toml --only drc,lvs,pex``
     - offset_dac passes drc, lvs (netgen: circuits match uniquely) and pex,
       with every other library cell, with the short dummies, the prefix OFF
       and the pins at the bottom edge (``signoff run
       signoff/sqrt_extractor.toml``, the whole run, which also passes the
       extractor with the DAC in it)
   * - ``make check-layout``
     - the ring (closed, three openings, tied to VSS) and the unit array check
       (units, diode, dummies, drain pins, order, diode centroid, spread)
       passed on the first layout, with full-length dummies
   * - ``python3 -m pytest -q tests/test_offset_dac.py``
     - every unit's switch fingers as drawn equal ``switches(k)``, each
       switch device in its unit's row, the block within 150 by 70 um, every
       pin on metal 3 with the ten lines open to the top edge and GD, VCD,
       IOUT and VSS open to the bottom edge (no metal 3 of the block beyond a
       pin's end), and the check's limits on the built cell
