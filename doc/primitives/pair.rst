Common-centroid pair (pair)
===========================

``liroot.layout.pair.draw`` places two matched devices, A and B, as equal
single-finger units of nfet_g5v0d10v5 or pfet_g5v0d10v5, each one drawn by
Magic's generator. In the ABBA order all units sit in one row. In the
cross-quad order there are two rows, AB over BA, so the centroids also agree
in y. Every row has a dummy unit at each end. The body goes to the guard ring
that the function draws around the pair: a substrate ring on VSS for an nfet
pair, and an n-well ring on VDD for a pfet pair (the follower's input pair).

Each row has a gate channel below it and a drain and source channel above it.
Every terminal is taken up to metal 2 and runs straight to a metal 3 track of
its own net in the nearest channel, so no two wires of different nets share a
layer where they cross. The tracks of each net end on a metal 2 riser at the
right of the rows, which is the net's pin. The dummies' drains, sources and
gates go to rail tracks that meet the ring on the left, so LVS drops them as
shorted devices.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Parameter
     - Example
     - Meaning
   * - ``device``
     - pfet_g5v0d10v5
     - nfet_g5v0d10v5 or pfet_g5v0d10v5
   * - ``w``, ``l``
     - 4, 2
     - size of one unit (um), at least the kit's minimum, on the 5 nm grid
   * - ``per_side``
     - 2
     - units of A and of B each, an even number of at least 2
   * - ``order``
     - cross-quad
     - ``ABBA`` (one row) or ``cross-quad`` (two rows)
   * - ``shared_source``
     - True
     - one source net S for both sides, else SA and SB
   * - ``names``
     - ("A", "B")
     - device names of the two sides, which also name the nets
   * - ``x``, ``y``
     - 0, 0
     - lower left of the outline (um)

An odd count per side cannot be centred in either order, and is refused before
Magic runs, as are an unknown device or order and names that the cell already
holds. With more units per side the ABBA group repeats along the row
(ABBAABBA), and the cross-quad rows become BABA over ABAB.

The function returns the outline, the ring, the rows and the pins. A unit's
instance is named after its device and index (``A_0``, ``B_1``), and dummies
are numbered on from any that the cell already holds (``DUMMY_0`` up).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Layer
     - Net
   * - DA, DB
     - metal 2
     - drains of A and B
   * - GA, GB
     - metal 2
     - gates of A and B
   * - S (or SA, SB)
     - metal 2
     - sources
   * - VSS or VDD
     - metal 1
     - the ring, with the body and every dummy terminal

There are two sample cells. ``pair_xq`` is a cross-quad pfet pair of 2 units
per side at W/L = 4/2 inside its n-well ring (VDD) and a substrate ring (VSS),
with ports DA, DB, GA, GB, S, VDD and VSS. ``pair_abba`` is the same count of
nfet units in one ABBA row inside a substrate ring, with ports DA, DB, GA, GB,
S and VSS.

.. image:: ../../build/pictures/pair_xq.png

.. image:: ../../build/pictures/pair_abba.png

Layout check
------------

``check_layout`` reads the units back from the GDS and sorts them into rows by
the y of their centres, bottom row first. ``python3 -m liroot.layout.check build
--cell CELL`` runs it on a built cell and prints the centroid of each
side (8.280, 12.020 um for both in ``pair_xq``). A missing or unreadable GDS, a
missing cell or a cell without units fails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Passes when
   * - unit count
     - A, B and the dummies each have exactly the expected count
   * - unit size
     - every unit, dummies included, has the same outline within 5 nm
   * - order
     - the rows match the expected ones, for example DUMMY B A DUMMY under
       DUMMY A B DUMMY
   * - dummies
     - every row starts and ends with a dummy
   * - common centroid
     - the centroids of A and B are at most 0.05 um apart in x and in y
