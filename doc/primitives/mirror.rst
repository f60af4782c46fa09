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
with an odd count takes the centre slot. Only one device may have an odd count
in ``draw``, and the grid then has an odd number of rows and columns. A 1:3 mirror of a
4-unit reference is therefore drawn as REF OUT REF OUT REF OUT REF, while 1:3 of
a single reference unit is refused. Each row gets the same number of dummy
units at both ends.

The array is drawn dense. Generator outlines abut in a row (0.3 um apart for
the nfet, whose diffusion needs it), rows are 0.3 um apart, and the gap after
the left dummies is a little wider to hold the via that joins each row's gate
bar to IN. The gate bar is metal 1 through the lower gate contacts of the real
units. Dummies have their gate tied to their own strips and both strips on the
rail. Over each row run metal 2 tracks, one for the reference's drain net, one
for each output's and one for the rail, and every strip has a via up to its
track. Metal 3 verticals over the array join the rows: IN in the gap after the
left dummies, each uncascoded output over the left dummy, and the rail over the
right side of the ring, where the rail tracks also drop onto the ring. The
whole array sits in one ring, so a block with several arrays of a kind can put
them in one well and one ring of its own (``ring=False``).

With a cascode, each cascoded device gets one multi-finger cascode that carries
all its units, in a row over the array, instead of a cascode over every unit.
Cascodes are not matched, so they need no dummies and no centroid. The units of
a cascoded device share one drain node, which a metal 3 vertical takes up to
the cascode's sources, and a metal 3 pin over the cascode's drains is the
output. The reference's cascode drains reach IN on a metal 2 level of their
own. A tap bar crosses the ring between the array and the cascode row, so that
no device of a tall ring is more than 15 um from a tap (LU.2 and LU.3), and the
ring check counts the bar as one more opening of that ring.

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
   * - ``cascode_size``
     - (8, 4)
     - the cascode's W and L for one unit of its device (um)
   * - ``cascode_fingers``
     - ``{"A": 8}``
     - fingers of each device's cascode, one a unit by default; the width of a
       finger is the device's cascode width over its fingers
   * - ``ring``
     - True
     - False when the caller draws one ring around this and other arrays

The function returns the outline, the ring's centre line, the heights of its
tap bars and the pins, each a metal 3 rectangle keyed IN, VB, RAIL or the
output's name. A block that needs the schematic calls
``liroot.layout.mirror.netlist`` with the same parameters; it writes the
cascode as one instance a finger. A bad parameter raises ``LayoutError`` before
Magic runs, for example zero units, an unknown device, two odd counts, units
that do not fill the rows, or cascode fingers that do not split the width on
the 5 nm grid.

The sample cells are mirror_n14, a 1:4 nfet mirror of 3/4 units (2 reference
and 8 output units in two rows, ports IN, OUT and VSS), and mirror_p14c, the
same ratio in pfet with a cascode of 2 and 4 fingers on the reference and the
output, in an n-well ring inside a substrate ring (ports IN, OUT, VB, VDD and
VSS). The check ``python3 -m liroot.layout.check build --cell CELL`` prints
the centroids it computed. It reads the units back from the GDS and confirms:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Passes when
   * - Unit count
     - every device and the dummies have exactly the expected number of units
   * - Dummies
     - every row starts and ends with a dummy unit
   * - Order
     - every row reads the expected devices from left to right
   * - Centroid
     - each output's centroid is within 0.05 um of the reference's, in x and in
       y, or within its own limit where the expectation gives one
       (``tolerances``)

A missing or unreadable GDS, a missing cell or a layout without units fails.
``signoff run signoff/sqrt_extractor.toml`` prints the samples' areas: 392 um2
for mirror_n14 and 1,009 um2 for mirror_p14c, against 485 and 989 um2 for the
first drawing of half as many units.

Narrow units
------------

Units of about 0.5 um width, such as the gain DAC's pfet 0.5/10, are 1.5 um
high, which leaves no room for a metal 2 track of every net over each row.
``liroot.layout.mirror.draw_narrow`` draws such an array without cascodes.
Each row carries only its rail on metal 2, with every source jogged up to it
and the track tied onto the ring's left and right sides. Every drain goes up
to metal 3 and runs over its own unit to a metal 4 vertical of its device over
that column, and metal 3 in one gap between rows joins the verticals of a
device (the reference's join also reaches IN, its gate vertical). A caller
that needs a drain above the array names x positions as ``risers``, and the
device's vertical there runs up to the array's top edge. ``bars`` puts tap
bars between rows, symmetric about the centre, and ``dummy_length`` draws the
dummies shorter than the units, which keeps the end units' neighbouring edges
and saves most of the dummies' width.

The slots are ordered by their distance from the centre in um rather than in
slots (``arrange``'s ``pitch``), so that with wide units the inner slots run
up the middle column. When two devices have odd counts and the array has no
centre slot, they share the pair of slots nearest the centre, one unit each.
Their centroids then sit off the centre by half the pair's distance over
their counts, and the expectation gives each device that planned offset plus
0.05 um as its own limit. In the gain DAC, GB0 (one unit) sits 1.65 um off the
centre and the diode GD (19 units) 0.087 um the other way. A bad parameter
raises ``LayoutError`` before Magic runs, for example tap bars that are not
symmetric, a riser off the 5 nm grid or for a device the array does not
hold, a column with no free lane for a vertical, or more joins than gaps.

The pictures are made by ``make layouts`` into ``build/pictures``.

.. image:: ../../build/pictures/mirror_n14.png

.. image:: ../../build/pictures/mirror_p14c.png

.. image:: ../../build/pictures/sqrt_core.png
