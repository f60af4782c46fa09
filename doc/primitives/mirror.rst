Ratioed current mirror (mirror)
===============================

``liroot.layout.mirror.draw`` builds a current mirror from equal single-finger
units of nfet_g5v0d10v5 or pfet_g5v0d10v5, each one drawn by Magic's generator
and named after its device (``REF_0``, ``OUT_3``, ``DUMMY_0``). The reference
and every output are made of whole units, so a 1:4 mirror is one reference unit
and four output units. The function draws its own body ring around the units:
a substrate ring on VSS for nfet units and an n-well ring on VDD for pfet units.
The sources and the dummies go to that ring, which is the rail.

Units are handed out in pairs that mirror each other through the centre of the
array, taking the slots nearest the centre first and giving each pair to the
device furthest behind its share, so the devices interleave. Every device then
has its centroid exactly on the array's centre, on one row or several. A device
with an odd count takes the centre slot. Only one device may have an odd count,
and the grid then has an odd number of rows and columns. A 1:3 mirror of a
4-unit reference is therefore drawn as REF OUT REF OUT REF OUT REF, while 1:3 of
a single reference unit is refused. Each row gets the same number of dummy
units at both ends.

Each row has its gate bar on metal 1 below it, with a stub to every real unit's
gate, and its tracks on metal 3 above it: the rail track first, then one drain
track for the reference (IN) and one for each output. Every source and drain is
taken up to its track on metal 2. The bars and tracks end on metal 2 spines to
the right of the array, one for each net, and each spine runs up over the ring
into a 1 um stub that is the net's pin. IN carries both the reference's drain
and the common gate, which makes the reference a diode. The rail pin is a
metal 2 stub on the ring itself.

With a cascode, every cascoded device gets a second row over its mirror row,
one cascode unit straight above each of its units. Each mirror unit's drain
goes up on metal 2 to the source of its own cascode unit, and the cascode's
drain goes to the device's track, so IN is then the reference cascode's drain.
The cascode gates share a metal 1 bar on VB. Where a device has no cascode (M6
in the 12:12:3 mirror), its slot in the cascode row holds a dummy and its
drains pass over that dummy to the tracks.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Parameter
     - Example
     - Meaning
   * - ``cell``, ``x``, ``y``
     - cell, 0, 0
     - the Magic cell drawn into, and the outline's lower left corner (um)
   * - ``kind``
     - nfet_g5v0d10v5
     - nfet_g5v0d10v5 or pfet_g5v0d10v5
   * - ``w``, ``l``
     - 3, 4
     - size of one unit (um), at least the kit's minimum, on the 5 nm grid
   * - ``units``
     - ``{"REF": 12, "A": 12, "B": 3}``
     - units of each device, at least one each, the reference among them
       (``DUMMY``, ``IN``, ``VB`` and ``RAIL`` are reserved)
   * - ``reference``
     - REF
     - the device whose drain is the diode
   * - ``dummies``
     - 1
     - dummy units at each end of every row, at least 1
   * - ``rows``
     - 3
     - mirror rows, which the real units must fill evenly
   * - ``cascode``
     - ``["A"]``
     - True for every device, or the devices that are cascoded

The function returns the outline, the ring's centre line and the pins, each a
metal 2 rectangle keyed IN, VB, RAIL or the output's name. A block that needs
the schematic calls ``liroot.layout.mirror.netlist`` with the same parameters.
A bad parameter raises ``LayoutError`` before Magic runs, for example zero
units, an unknown device, two odd counts, or units that do not fill the rows.

The sample cells are mirror_n14, a 1:4 nfet mirror of 3/4 units (ports IN, OUT
and VSS), and mirror_p14c, a cascoded 1:4 pfet mirror of 3/4 units in an
n-well ring inside a substrate ring (ports IN, OUT, VB, VDD and VSS). The
check ``python3 -m liroot.layout.check build
--cell CELL`` prints the
centroids it computed. It reads the units back from the GDS and confirms:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Passes when
   * - Unit count
     - every device, cascode (``CREF``, ``COUT``) and the dummies have exactly
       the expected number of units
   * - Dummies
     - every row starts and ends with a dummy unit
   * - Order
     - every row reads the expected devices from left to right
   * - Centroid
     - each output's centroid is within 0.05 um of the reference's, in x and in
       y, and each cascode's within 0.05 um of the reference cascode's

A missing or unreadable GDS, a missing cell or a layout without units fails.

.. image:: ../../build/pictures/mirror_n14.png

.. image:: ../../build/pictures/mirror_p14c.png
