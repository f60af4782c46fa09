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
   * - ``substrate_ring(cell, centre, net, body=None, strip=0)``
     - p-tap ring on the centre line ``centre`` (a Rect in nm), tied to
       ``net``; for a body tie in an isolated p-well, ``body`` is the device
       and ``strip`` the source/drain strip its ring is wired to
   * - ``nwell_ring(cell, centre, net)``
     - n-well over the ring and all inside it, with its n-tap ring on ``net``
   * - ``isolation(cell, dnwell, net)``
     - deep n-well over ``dnwell``, its n-well ring (0.55 um out, 1.03 um in)
       and the n-tap ring on it, on ``net``
   * - ``rename_rings(cell, first, names)``
     - the nets of the rings a block drew into ``cell``, in the cell's terms
   * - ``device_ring(device, gap)``
     - the centre line of a ring at ``gap`` (0.9 um by default) from a
       device's outline

Each ring the cell draws is recorded with the net it is tied to, and the
build writes the rings (centre line, net and any body tie) into the cell's
manifest. The check counts the closed loops of tap under metal 1 in the
flattened cell and compares the count with the rings the cell drew. A count
that differs, a cell with no ring, and an open piece of tap under metal longer
than 10 um are reported, as are a missing or unreadable GDS and a missing cell.

Then each drawn ring must be found closed on its centre line and tied. LVS
cannot see an untied substrate ring, since through the substrate every ring is
on one node, so the check follows the ring's metal as drawn: li, mcon, metal 1,
via, metal 2, via2, metal 3 and up, never tap, diffusion or wells.

* A rail ring must reach a port label (the text Magic writes on the metal's
  datatype 5) that reads its net. A ring whose metal reaches no such label is
  an *untied ring*; a cell with no label of that net at all is reported as a
  missing label.
* A body tie, such as M15 and M16 of the quadratic cell on their own sources,
  may sit on a net with no label (TAIL, or X inside ``sqrt_core``). Its metal
  must reach the metal 1 of the named device's strip, at the strip's centre,
  and that point must lie on metal 1 of the device instance Magic named (GDS
  property 61).
* No ring may reach a port label of another net: that is a ring on the wrong
  port, or two ports shorted through it.

The fault ``guard_ring_cut`` drops the metal 1 of one side of every ring, and
``ring_untied`` drops the via stack that joins ``sqrt_core``'s outer substrate
ring to the VSS vertical; ``make check-layout`` must catch both.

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
