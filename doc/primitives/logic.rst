5 V logic (logic)
=================

``liroot.layout.logic`` draws the small static gates that the offset DAC's
row-and-column decoder and the modulator's loop flip-flop are built from:
an inverter, NAND2, NOR2, AOI21 (Y = not(A1 and A2 or B)), a transmission gate
and a rising-edge D flip-flop. Every device is an nfet_g5v0d10v5 or a
pfet_g5v0d10v5 at L = 0.5 um, placed by Magic's generator, and the gates run
from 4.5 V to 5.5 V.

Sizes
-----

A single nfet is 0.42 um wide and an nfet in a series pair 0.84 um. Every pfet
is 1 um wide. At VGS = 5 V and VDS = 2.5 V the kit gives 270 uA for the
0.42 um nfet and 288 uA for the 1 um pfet at tt, so the inverter's edges are
nearly equal (0.13 ns each way into 10 fF on the schematic at tt). The series
pfets of NOR2 and AOI21 stay at 1 um to keep the gates small, so their rising
edge is the slower one.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Gate
     - Ports
     - Devices (W in um)
   * - ``inv``
     - A Y VDD VSS
     - MN 0.42, MP 1
   * - ``nand2``
     - A B Y VDD VSS
     - MNA and MNB in series, 0.84 each; MPA and MPB in parallel, 1 each
   * - ``nor2``
     - A B Y VDD VSS
     - MNA and MNB in parallel, 0.42 each; MPA and MPB in series, 1 each
   * - ``aoi21``
     - A1 A2 B Y VDD VSS
     - MNA1 and MNA2 in series (0.84) beside MNB (0.42); MPA1 and MPA2 in
       parallel, in series with MPB, 1 each
   * - ``tgate``
     - A Y EN ENB VDD VSS
     - MN 0.42 with its gate on EN, MP 1 with its gate on ENB
   * - ``dff``
     - D CLK Q VDD VSS
     - 10 nfets and 10 pfets: two clock inverters, four transmission gates
       and four inverters

The flip-flop is a master-slave pair of transmission-gate latches. Two
inverters make CLKB and CLKI from CLK. The master's input gate (TG1) is open
while CLK is low and its feedback gate (TG2) while CLK is high, and the slave's
gates (TG3 from the master, TG4 for feedback) are open the other way round, so
Q takes D at the rising edge of CLK. Q is driven by an inverter of its own
(I3), and the slave's feedback inverter (I4) hangs on Q.

Layout
------

Each gate is one row of nfets under one row of pfets, one nfet and one pfet to
a column at a pitch of 1.44 um. The pfets abut, and the nfet outlines are 0.36 um
apart. A pfet sits 0.18 um left of its nfet, which lines its strips and
gate contact up with the nfet's, so every column has three slots (left strip,
gate, right strip). Every terminal has a via up to a metal 2 wire in its slot.
An nfet on VSS drops to the substrate ring, a pfet on VDD rises to the n-tap
ring, and every other terminal runs to a metal 3 track between the rows. Where
the nfet and the pfet of a slot are on the same net (an inverter's input and
output, both sides of a transmission gate), one wire joins them across the
channel and taps the net's track on the way, and a net whose only terminals
are such a pair needs no track at all.

Where the nfet and the pfet of a slot are on different nets, the nfet's net
must have the lower track, or the two wires would overlap. The gate's
description lists its tracks from the bottom and the drawing refuses an order
that breaks this. The flip-flop needs CLKB under CLKI in TG1 and TG4 and over
it in TG2 and TG3, so CLKB has two tracks, one under CLKI and one over it. The
nfets take the lower one and the pfets the upper one, and the wire of the clock
inverter that drives CLKB joins both.

One n-tap ring on VDD holds every pfet in one n-well, 0.9 um clear of the
devices, and one substrate ring on VSS 1.6 um outside it holds the nfets as
well. Every device is then within about 2.5 um of a tap of its well, far inside
the 15 um of LU.2 and LU.3. The sample cells take 67 um2 (inverter) to
287 um2 (flip-flop).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - What it gives
   * - ``draw(cell, kind, x, y, prefix="")``
     - draws gate ``kind`` with its rings, the outline's lower left corner at
       (x, y) um, and returns the outline, the pins and the check's
       expectation; the device instances are named ``prefix`` plus the
       gate's own names
   * - ``netlist(kind)``
     - the schematic lines, one instance a device
   * - ``GATES[kind]``
     - ports, the (nfet, pfet) columns with the nets of each device's left
       strip, gate and right strip, and the tracks
   * - ``draw_rows(cell, rows, x, y, pins=(), side="right")``
     - draws gates in one row or two under one n-well, the outline's lower
       left corner at (x, y) um, and returns the outline, the pins
       (``net: [(layer, rect)]``) and the check's expectation; ``side``
       ("left" or "right") is the edge where the pins end
   * - ``plan_rows(rows, pins=(), side="right")``
     - the rows' columns, each net's track level in each channel and the
       risers, before anything is drawn
   * - ``row_netlist(rows)``
     - the schematic lines of the rows, an instance of ``logic_KIND`` a gate

The pins are the metal 2 wire of every signal port and a piece of metal 1 on
the left side of each ring for VDD and VSS. A cell with several gates of a kind
gives each a prefix of its own (``U1MNA``), since instance names must differ.

.. image:: ../../build/pictures/logic_dff.png

Rows of gates
-------------

A gate drawn on its own spends most of its 67 um2 to 106 um2 on its two rings,
so a block of many gates draws them side by side in one row, or in two, under
one n-well with one n-tap ring and one substrate ring. ``draw_rows`` takes each
row's gates from the left as ``(kind, name, {port: net})`` and places their
columns at the gates' own pitch, so a row is the gates' columns one after the
other. The second row is mirrored over the first: its pfets face the first
row's across an n-tap bar (the ``bars`` of ``guard.tap_ring``), and its nfets
sit under the top side of the substrate ring. The pfets of both rows drop VDD
onto the bar, and every device keeps the 2.5 um to its tap that a single gate
has, however long the row is. Three rows would need a second n-well, so the
drawing stops at two.

Each row has a channel between its nfets and its pfets, as a single gate has.
Every net that reaches two terminals gets a metal 3 track in the channel of
each row that uses it, and a terminal's metal 2 wire taps it as in a gate. The
tracks are packed into levels from the nfet side out, left edge first, and two
tracks share a level where 0.3 um of metal 3 lies between them. The rule of a
single gate still holds: where a column's nfet and pfet are on different nets,
the nfet's track is on a lower level. A net used in both rows gets a metal 4
riser over the pfets, in the gap between two columns, which joins its two
tracks. A pin is a net's track carried on to one edge in the row the caller
names, so the pins of a block all leave on one side and each takes a level of
its own. ``side`` picks the edge, "right" (the default) or "left", and any
other value raises ``LayoutError``. VDD is taken up from the n-tap ring to
metal 3 and out to the same edge, and VSS is the substrate ring's side at that
edge, on metal 1. The outline is the same for either side. With the pins on
the left, a pin's track runs from the left edge to its farthest via, and no
metal 3 reaches the right edge. Note that the track levels depend on the side,
because a pin's track covers every column between the edge and its vias. The
decoder's gates need 15 levels in one order with the pins on the right, and 16
with the rows reversed and the pins on the left. A gate's devices are named
after the gate (``XC5_MNA1``) and so are its inner nets (``XC5_X``).

The flip-flop uses two tracks for CLKB and cannot share a channel, so a row
refuses it. There are two sample cells. ``logic_and2`` is a NAND2 and an
inverter in one row, and ``logic_xor2`` is an exclusive OR of four NAND2 in
two rows of two, with B brought out of both rows. The XOR takes 220 um2 in
sign-off, against 339 um2 for four ``logic_nand2`` cells that would still need
wiring between them. The offset DAC's decoder is drawn the same way, with its
pins at the left edge (Offset code decoder, section Layout).

.. image:: ../../build/pictures/logic_xor2.png

Layout check
------------

``inspect`` takes the devices from the top cell's generator instances, those
that carry a name (GDS property 61), and sorts them into nfets and pfets by
the generator's cell name. It then merges the tap layer and splits it by the
n-well into n-taps and p-taps. For every device it finds the point of the
device's outline farthest from the nearest tap of its own well, sampled on a
10 nm grid with the edges and corners, and the check fails when that distance
is over 15 um. The figures are the device count of each kind and the device
farthest from its tap (``MNA1 at 2.455 um`` in ``logic_aoi21``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Passes when
   * - devices
     - the count of nfets and of pfets equals the expectation
   * - reach
     - every nfet is within 15 um of a p-tap and every pfet within 15 um of an
       n-tap, at every point of its outline
   * - well
     - every pfet lies in the n-well and no nfet does
   * - gates
     - for gates in rows, each gate holds the nfets and pfets it is drawn with

For gates in rows the expectation also lists each gate's devices, and the
check counts the devices named after each gate. A gate short of a device, and a
device named after no gate, fail.

Gates drawn into a larger cell (the decoder in ``sqrt_extractor``) are checked
there with ``"within": [x0, y0, x1, y1]`` in the expectation, a box in um,
usually the block's outline. Only the devices whose centres lie in the box,
edges included, are counted and checked, so the cell's other devices are
neither strays nor counted against the gates. Only the taps and wells within
16 um of the box (the 15 um reach and 1 um more) are used, which keeps the
check short on a large cell. For example, with the box's right edge at 4 um a
1 um nfet whose centre is at x = 3.95 um is counted, and one at 4.05 um is
not. A box that is not four numbers with x0 < x1 and y0 < y1 makes the
expectation unreadable.

A missing or unreadable GDS, a missing cell and an expectation that does not
give a whole count of each kind (or of each gate, adding up to the whole), or
that has a key other than ``devices``, ``gates`` and ``within``, fail.

Testbench
---------

The bench ``python3 -m liroot.bench.logic GATE`` runs one transient of the
extracted sample cell at the corner signoff gives, with 10 fF on the output and
0.2 ns edges on ideal inputs. A combinational gate gets one input vector every
10 ns, every vector in counting order and then back down, so each input both
rises and falls. The transmission gate is driven with ENB the complement of
EN. Y must follow A both ways while EN is high, then hold a one and a zero
while A moves both ways with EN low. The flip-flop gets nine rising clock edges
20 ns apart. D moves 2 ns before some edges, where the new value must be
captured, and 2 ns after others, where the old one must be.

The output is sampled 0.5 ns before each new vector (for the flip-flop, before
each clock edge of either direction). A sample counts as wrong unless it is
above 90 % of VDD for a one or under 10 % for a zero, and an expected edge that
does not cross half VDD before its sample counts as wrong too. The bench prints
``truth_errors`` (the count of wrong outputs), the worst ``rise_ns`` and
``fall_ns`` from the input's 50 % point to the output's, and ``delay_ns``, the
worse of the two. The rows ``GATE_truth`` require no error at any corner, and
the rows ``GATE_delay`` print the delay.

Every sample cell passes its truth row with no wrong output at all five
corners on its extracted netlist. The worst delays in ns are:

.. list-table::
   :header-rows: 1

   * - Gate
     - tt
     - ss_4v5
     - ss_5v5
     - ff_4v5
     - ff_5v5
   * - ``inv``
     - 0.15
     - 0.17
     - 0.16
     - 0.14
     - 0.13
   * - ``nand2``
     - 0.17
     - 0.20
     - 0.18
     - 0.17
     - 0.15
   * - ``nor2``
     - 0.24
     - 0.28
     - 0.24
     - 0.23
     - 0.21
   * - ``aoi21``
     - 0.28
     - 0.33
     - 0.28
     - 0.28
     - 0.24
   * - ``tgate``
     - 0.08
     - 0.09
     - 0.08
     - 0.07
     - 0.06
   * - ``dff``
     - 0.79
     - 0.95
     - 0.82
     - 0.77
     - 0.68

The flip-flop's figure is the delay from CLK to Q.

The fall time of the inverter is checked by hand at tt. The load is 10 fF plus
about 2 fF of its own drains, and the nfet carries 270 uA, so the output takes
12 fF x 2.5 V / 270 uA = 0.11 ns to reach half VDD. The bench gives 0.13 ns on
the schematic, with the input's own edge adding the rest.
