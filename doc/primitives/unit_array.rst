Current-unit array (unit_array)
===============================

``liroot.layout.unit_array.draw`` places equal long-channel nfet_g5v0d10v5
current units for the offset DAC. A unit is a series stack of devices of the
same W and L, because the kit's models stop at L = 20.2 um. We draw a stack as
one generator device with one finger a device: the strips between the fingers
carry no metal, so each is the shared drain and source of two neighbours and
Magic extracts the fingers as devices in series. The first strip is the
source, on VSS, and the last is the unit's own drain. Every gate is on the
common gate G.

The units fill a grid of rows and columns, and every row has a one-finger
dummy of the same W and L at each end. For a long channel the edge effects
reach only the nearest finger, so a one-finger dummy gives the end units the
same neighbourhood as the inner ones at a fifth of the area. A dummy only has
to give the end unit its neighbouring gate edge, and a short one does that as
well, so ``dummy_length`` can draw the dummies shorter than the units. The
offset DAC and ``lsb_ref`` use 1 um, which takes the offset DAC's array from
139.1 to 103.1 um wide. Dummies have their gate and strips on VSS, so LVS drops
them as shorted devices. When the units do not fill the grid, the empty slot
holds a spare unit, tied off like a dummy, which must be the last slot of its
row.

The units are numbered in the order the DAC's code turns them on (``U_0``
first). They are handed out in pairs of slots that are point symmetric about
the array's centre, nearest the centre first, and consecutive pairs start on
opposite halves. A linear gradient in any direction therefore cancels after
every even number of units, and after an odd number the error is that of the
last unit alone. With an odd count the last unit takes the left slot of the
outermost pair and the spare takes the right one. For three units in a row of
four slots, at -1.5, -0.5, +0.5 and +1.5 pitches from the centre, the order is
-0.5, +0.5, -1.5 and the spare sits at +1.5, so a gradient of g a pitch gives
errors of -0.5 g, 0 and -1.5 g for the codes 1 to 3.

``prefix`` goes before every instance name, so with the prefix REF ``U_0``
becomes ``REFU_0`` and ``DUMMY_0`` becomes ``REFDUMMY_0``. Two arrays can then
stand in one cell, as ``lsb_ref`` (REF) and the offset DAC (OFF) do in
``sqrt_extractor``. A prefix is letters and digits after a letter, and any
other value raises ``LayoutError``. The drain labels (D0 onwards) carry no
prefix, so only one array in a cell should label its drains.

A DAC whose diode sits in the same array (``diode`` units, drawn as
``DIODE_0`` onwards) shares the pairs with its code units. The pairs are
handed out from the centre outwards, and each goes to the group that is
furthest behind its share of the pairs handed out so far, with a tie going to
the code units (``unit_array.share``). Each group then alternates the halves
of its own pairs, so the code units still cancel a linear gradient after
every even count, and the diode's units spread from the centre to the edge
like the code units instead of filling the outer rows. When both counts are
odd, the innermost pair is split: the code's last unit takes its left (or
lower) slot and the diode's odd unit the other one. The diode's centroid is
then half a pitch over its unit count from the centre, and the last code unit
adds only half a pitch of error. With one odd count, its last unit takes the
left slot of the outermost pair in use and the other slot is a spare, as
without a diode.

For example, with six code units and a diode of two in one column of eight
rows, the pairs from the centre out (rows 3 and 4, 2 and 5, 1 and 6, 0 and 7)
go to the code, the code (a tie), the diode and the code. The code units turn
on in rows 3, 4, 5, 2, 0 and 7, and the diode takes rows 1 and 6. Swapping the
counts gives the diode rows 3, 4, 6, 1, 0 and 7 and the code rows 2 and 5.

The offset DAC's array of 31 code units and 17 diode units in 48 rows of one
gives the diode rows 1, 4, 7, 10, 12, 15, 18, 21, 24, 26, 29, 32, 35, 37, 40,
43 and 46. Its gradient sums (``gradient_sums``, in row pitches for a gradient
along the column) are zero after every even count, as before the interleave.
After an odd count k they are the offset of unit k-1 alone, which grows with
the spread:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Order
     - Sums after 1, 3, 5 ... 29 units, and after 31
   * - 31 units alone
     - -0.5, 1.5, -2.5, 3.5 ... -14.5 (each step one pitch further out), then
       -15.5
   * - interleaved with the diode
     - -1.5, 3.5, -4.5, 6.5, -7.5, 9.5, -10.5, 12.5, -14.5, 15.5, -17.5,
       18.5, -20.5, 21.5, -23.5, then -0.5

Tall arrays need tap bars for the latch-up reach. ``gaps`` names the rows
after which a bar crosses the ring, and must be symmetric about the centre
(after rows 15 and 31 of 48), so the pairs stay point symmetric. Each gap
widens the row pitch there from 0.2 um to 1.8 um between the outlines, the
same clearance as to the ring, and the array returns the bars' centre lines
for the ring that the caller draws.

The devices are drawn with gate contacts below the channel only (the
generator's ``topc 0``), which takes 0.275 um off every row. Metal 1 joins the
lower gate contacts of a row's units into a gate bar, and a metal 1 riser in
the gap after the left dummy carries it up to a via stack at the strips'
height. A metal 3 vertical over that gap joins the rows and is the pin G.
Every source strip has a via and a metal 2 jog up to the row's rail track,
which runs just above the drain vias and ends on the right side of the
substrate ring. A metal 3 vertical over that side is the pin VSS. With
``rail="left"`` the tracks and the vertical go to the ring's left side
instead, which leaves the right side free for a block's wiring to the drains.
Each drain strip has a via stack to a metal 3 pad, the unit's pin (D0 for
``U_0``), where the DAC's cascode and switch will connect. A diode unit has
no pad: metal 1 joins its drain strip to its last gate contact, under the
channel.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Parameter
     - Example
     - Meaning
   * - ``cell``, ``x``, ``y``
     - cell, 0, 0
     - the Magic cell drawn into, and the outline's lower left corner (um)
   * - ``count``
     - 31
     - number of units
   * - ``w``, ``l``
     - 0.5, 19
     - size of one device of the stack (um); W at least 0.5 um, which the rail
       track between the rows needs
   * - ``series``
     - 5
     - devices in series in one unit
   * - ``rows``, ``columns``
     - 8, 4
     - the grid, an even number of slots in at least one direction (a centre
       slot has no partner)
   * - ``ring``
     - True
     - False when the caller draws one ring around this and other arrays
   * - ``diode``
     - 17
     - units with their drains on G, interleaved with the code units
       (default 0)
   * - ``gaps``
     - (15, 31)
     - rows after which a tap bar crosses the ring (default none)
   * - ``rail``
     - "left"
     - the ring side under the VSS vertical (default "right")
   * - ``labels``
     - True
     - labels each drain pad with its net (D0 onwards) without making it a
       port, so that the check can follow the order inside a block
   * - ``dummy_length``
     - 1
     - L of the dummies (um), at most the units' L (default the units' L)
   * - ``prefix``
     - "REF"
     - letters and digits after a letter, put before every instance name
       (default none)

The function returns the outline, the ring's centre line, the slots of both
groups, the y of every row, the tap bars' centre lines and the pins. ``liroot.layout.unit_array.netlist`` writes the schematic with the same
parameters, each unit as its series devices with internal nodes ``UK_J``. A
bad parameter raises ``LayoutError`` before Magic runs, for example a centre
slot, a spare that would fall inside a row, more units than slots, a diode
count that is not a whole number, or gaps that are not symmetric.

The sample cell unit_array_31 holds the offset DAC's 31 units of 5 x 0.5/19
(the size chosen in the mismatch run of the DAC unit) in 8 rows of 4, with 16
dummies and one spare. Its ports are D0 to D30, G and VSS. It takes
5,525 um2, against about 5,000 um2 that the area budget planned for units of
4 x 0.5/19, and it is 430.7 um wide and 12.8 um high. The check reads the GDS
and confirms:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Passes when
   * - Units
     - exactly the expected numbers of units, diode units, dummies (two a
       row) and spares, the units numbered from ``U_0`` without a gap
   * - Channels
     - every poly-over-diffusion region is W by L, as many under a unit or a
       spare as the stack has devices, and one under a dummy, W by the
       expectation's ``dummy_l`` where it gives one
   * - Dummies
     - every row starts and ends with a dummy, and no dummy sits inside a row
   * - Drain pins
     - the label of every unit's pin (D5 for ``U_5``) lies over the last tenth
       of that unit, where its drain strip is, so the pins follow the order
   * - Order
     - for every even k, the centroid of ``U_0`` to ``U_k-1`` is within
       0.05 um of the centre of the slots, in x and in y
   * - Diode
     - the diode units' centroid is within the same 0.05 um of the centre
   * - Spread
     - the diode units' rms distance from the centre is within 10 % of the
       code units' (the expectation's ``spread``)

A block that wires the drains inside itself (``lsb_ref``) has no D labels,
and gives ``pins`` false in the expectation, which leaves the drain pin item
out. Any value of ``pins`` other than true or false is an unreadable
expectation.

``draw`` puts ``dummy_l`` and ``prefix`` in the expectation when it is given
them. With a prefix the check reads only the instances named with it (REFU_0,
REFDUMMY_0 and so on) and reports them without it, for example
``16 instances DIODE_*, expected 17``. Without one it reads only names that
carry no prefix. Each array in a cell is then checked on its own instances,
and the other array's units neither count nor move the centre. A prefix that
is not letters and digits after a letter, and a ``dummy_l`` that is not a
positive number up to L, make the expectation unreadable.

``python3 -m liroot.layout.check build --cell unit_array_31`` prints the
centroid of every partial sum, and for a diode its centroid and both rms
distances. A missing or unreadable GDS, a missing cell, a layout without
units and an unreadable expectation fail. An expectation without ``diode``
means none, but one with a diode must give its ``spread``.

.. image:: ../../build/pictures/unit_array_31.png
