Resistor array (resistor)
=========================

``liroot.layout.resistor.draw`` places a row of equal res_xhigh_po strips, each
one drawn by Magic's generator for the kit width (for example
``sky130::sky130_fd_pr__res_xhigh_po_1p41``) without its own guard ring. The
units stand side by side at the generator's own spacing of 0.48 um and are
wired on metal 1 across their contact heads, either in series with the joints
at alternating ends or in parallel with one bar along each end. The dummy
strips at both ends of the row have both heads tied to a metal 1 rail bar
beside the row, so with the substrate on the same net LVS drops them as
shorted dummies. The caller draws the substrate ring and joins the rail bars
to it.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Parameter
     - Example
     - Meaning
   * - ``w``
     - 1.41
     - strip width (um), one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73
   * - ``l``
     - 8.43
     - body length of one unit between its contacts (um), at least 0.51 and
       a multiple of 0.01
   * - ``count``
     - 4
     - number of units
   * - ``connection``
     - series
     - ``series`` or ``parallel``
   * - ``dummies``
     - 1
     - dummy strips at each end, at least 1
   * - ``device``
     - R
     - name of the units (``R_0`` up)
   * - ``x``, ``y``
     - 0, 0
     - lower left corner of the first dummy's poly (um)

Any other width, a length under 0.51 um, a length off the 0.01 um grid, a count
or dummy number under 1 and an unknown connection are refused before Magic
runs. The kit allows 0.50 um, but the generator draws the implanted body
0.16 um shorter than ``l`` and Magic's P+poly.1a rule wants 0.35 um. The
generator also centres the body, and Magic rounds a length on an odd 5 nm step
up by 5 nm, which is why ``l`` must be a multiple of 0.01 um.

The function returns the outline (poly with its urpm, the rail bars and the pin
stubs), the strips in row order and the pins. Dummies are numbered on from any
that the cell already holds (``DUMMY_0`` up).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Layer
     - Net
   * - A
     - metal 2
     - stub below the bottom head of the first unit (parallel: the middle unit)
   * - B
     - metal 2
     - stub at the free end of the last unit, below or above the row
       (parallel: above the middle unit)
   * - VSS
     - metal 1
     - the two rail bars with every dummy head

Magic extracts each strip as the kit subcircuit of its width with ``l`` only
and the substrate as third terminal, for example
``sky130_fd_pr__res_xhigh_po_1p41 l=8.43``, and the schematic lists the units
the same way. Signoff's LVS merges series resistors before it compares them,
so it sees only the total length. A schematic of two units of 16.86 um matches
the four-unit sample, for example, which is why the unit count and the equal
lengths are confirmed by the layout check below.

The sample cell ``res_50k`` is four units of w = 1.41 um and l = 8.43 um in
series with one dummy at each end, inside a substrate ring, with ports A, B and
VSS. The kit's equations give 68.09 ohm for each head and 12364.5 ohm for each
body, so 50.00 kOhm for the array, and ngspice reads the schematic at tt as
50.002 kOhm. Plain squares (2000 ohm/sq times 23.9 squares) come to 4 % less,
because the model narrows the body by 56 nm and adds the heads.

.. image:: ../../build/pictures/res_50k.png

Layout check
------------

``check_layout`` reads the strips back from the GDS by their instance names and
measures each body as the poly under both the poly resistor marker (66/13) and
urpm (79/20). ``python3 -m liroot.layout.check build
--cell CELL``
runs it on a built cell and prints every strip's width and length. A missing or
unreadable GDS, a missing cell or a cell without units fails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Passes when
   * - unit count
     - the cell holds exactly the expected number of units, and every strip of
       the expected order is present
   * - order
     - all strips stand in one row in the expected order, for example DUMMY_0
       R_0 R_1 R_2 R_3 DUMMY_1
   * - dummies
     - the row starts and ends with a dummy strip
   * - bodies
     - every strip has one rectangular body with contacts at both ends, whose
       distance equals the body length
   * - lengths
     - every body, dummies included, has exactly the expected width and
       length, so all lengths are equal
