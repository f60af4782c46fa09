MIM capacitor array (mimcap)
============================

``liroot.layout.mimcap.draw`` places a grid of equal cap_mim_m3_1 units, each
one drawn by Magic's generator for the kit's MIM capacitor, and wires them into
one or more capacitors that share a bottom plate. The bottom plates (metal 3)
of a row are merged into one sheet, and a metal 4 spine on the right joins the
rows to the bottom pin. Every top plate drops on metal 4 to a metal 3 track of
its own device in the channel below its row, and the tracks meet one metal 4
bus for each device on the left. The buses and the spine leave the array at
the top, where their last micron is the pin. With the dummy ring, every unit
of the outer ring has its top plate tied to its bottom contact, and its metal
3 runs out to a metal 3 rail around the array, so LVS drops the dummies as
shorted devices.

With the common centroid, units are handed out in pairs that mirror each
other through the array's centre, so every device has its centroid exactly at
the centre. A device with an odd count takes the centre unit, so at most one
device may have an odd count.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Parameter
     - Example
     - Meaning
   * - ``x``, ``y``
     - 0, 0
     - lower left of the outline (um)
   * - ``w``, ``l``
     - 5, 5
     - size of one unit's plate (um), 2 um to 30 um in steps of 10 nm
   * - ``units``
     - ``{"A": 2, "B": 2}``
     - units of each device, at least one each (``DUMMY`` is reserved)
   * - ``dummy_ring``
     - True
     - a ring of dummy units around the array, tied to the rail
   * - ``common_centroid``
     - True
     - point-symmetric placement about the array's centre
   * - ``columns``
     - None
     - columns of the core; by default the squarest grid that the units fill

The function returns the outline, the pin of each device's top plates and of
the bottom plates (metal 4), the rail (metal 3, the left side of the ring) and
the grid. A unit's instance is named after its device and index (``A_0``,
``B_1``, ``DUMMY_7``), counted from the lower left row by row.

The sample cell ``mim_2x2`` holds two devices of two 5 um by 5 um units in a
cross-coupled 2 by 2 core, inside a dummy ring and a substrate ring. The rail
is tied to the substrate ring.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - A
     - top plates of A_0 and A_1
   * - B
     - top plates of B_0 and B_1
   * - BOT
     - every bottom plate of A and B
   * - VSS
     - dummy rail and substrate ring

.. image:: ../../build/pictures/mim_2x2.png

Layout check
------------

``check_layout`` reads the units back from the GDS, sorts their centres into
rows and columns (centres within 1 um share one), and reports each device's
centroid. ``python3 -m liroot.layout.check build
--cell CELL`` prints the
centroids and the problems. A missing or unreadable GDS, a missing cell or a
cell without units fails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Passes when
   * - unit count
     - every device has exactly its expected count, and no other device is
       found
   * - grid
     - the units fill the expected rows and columns, one unit at each place
   * - dummy ring
     - every place of the outer ring holds a dummy
   * - common centroid
     - the centroids of any two devices are at most 0.05 um apart
