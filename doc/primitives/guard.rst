Guard rings and isolation (guard)
=================================

``liroot.layout.guard`` draws closed rings of tap, li and metal 1 on a centre
line. Every contact goes on after the layers it joins, because Magic paints a
later layer over an earlier contact. A substrate ring is p-tap on VSS, an
n-well ring is n-tap over its own n-well, and an isolation pocket is a deep
n-well with its n-well ring and n-tap ring. A device drawn inside the pocket
with its own p-tap ring sits in an isolated p-well, whose body Magic extracts
as a net of its own. The quadratic cell places M15 and M16 this way.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - What it draws
   * - ``substrate_ring(cell, centre)``
     - p-tap ring on the centre line ``centre`` (a Rect in nm)
   * - ``nwell_ring(cell, centre)``
     - n-well over the ring and all inside it, with its n-tap ring
   * - ``isolation(cell, dnwell)``
     - deep n-well over ``dnwell``, its n-well ring (0.55 um out, 1.03 um in)
       and the n-tap ring on it
   * - ``device_ring(device, gap)``
     - the centre line of a ring at ``gap`` (0.9 um by default) from a
       device's outline

The check counts the closed loops of tap under metal 1 in the flattened cell
and compares the count with the number of rings the cell drew, which the
build writes into the cell's manifest. A count that differs, a cell with no
ring, and an open piece of tap under metal longer than 10 um are reported, as
are a missing or unreadable GDS and a missing cell. The fault
``guard_ring_cut`` drops the metal 1 of one side of every ring and must be
caught by ``make check-layout``.

The sample cells put one device inside each kind of ring, so that LVS shows
the body tie as well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device and ports
   * - ``guard_substrate``
     - nfet 3/2 in a substrate ring (D G S VSS)
   * - ``guard_nwell``
     - pfet 3/2 in an n-well ring, inside a substrate ring (D G S VDD VSS)
   * - ``guard_isolation``
     - nfet 3/2 with its body on its source, in an isolation pocket inside a
       substrate ring (D G S DNW VSS)

.. image:: ../../build/pictures/guard_isolation.png
