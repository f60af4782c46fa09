==================
Trims' reference
==================

``lsb_ref`` turns IREF into the currents the trims need: the offset DAC's LSB,
the bias block's input and the gain DAC's feed. IREF flows into DC (nfet 4/4)
stacked over the reference diode D1, six elements in parallel. An element is
three nfets of 2/20 in series (``ELEMENT_N``), and NX, NBF and NGF are copies
of one, one and two elements on D1's gate G1, so each element carries
IREF / 6. The IREF node is the gate of the offset DAC's cascode.

NX feeds the pfet diode PD, with PC stacked on it as a second diode, and PO
copies PD 1:1 under the cascode CP into GD, the offset DAC's diode of 17 units.
One DAC unit then carries IREF / 6 / 17 = 0.09804 uA from unit ratios alone.
PD and PO are three pfets of 6/16 in series each (``ELEMENT_P``), and their
match sets the LSB. PC has its body on its own source PDG and CP on PO, so
each sits in an n-well of its own. NBF feeds the bias feed, a pfet diode XPBD
of 2/4 (``BIAS_MIRROR``) with six outputs XPBO into IB (10 uA), and NGF sinks
IREF / 3 from IG.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - IREF
     - 10 uA pushed in from the chip's bias generator, the drain and gate of
       DC. In the extractor the pin sits at 3.61 to 3.76 V at the five
       corners, which leaves the generator 0.75 to 0.88 V at 4.5 V
       (Square-root extractor, whole, section Ports)
   * - GD
     - the LSB feed, IREF / 6 sourced by CP into the offset DAC's diode
   * - IB
     - 10 uA sourced into the bias block's IREF
   * - IG
     - IREF / 3 sunk from the gain DAC's diode
   * - VDD, VSS
     - supply

Layout
======

The ten nfet elements form one array of the current-unit primitive
(``unit_array.draw`` with ten units of 3 x 2/20 in ten rows of one), 67.5 by
30.0 um with its share of the ring. The dummies are 2/1 (``DUMMY_LENGTH``),
because a dummy only has to give the end unit its neighbouring gate edge, and
a short one does that as well as one of 20 um. With dummies as long as the
units the array would be 105.5 um wide. The array's instance names carry the
prefix REF (``PREFIX``), so the units are REFU_0 to REFU_9 and the dummies
REFDUMMY_0 onwards. The offset DAC's array uses OFF, which lets the two arrays
stand in one cell with each check reading only its own instances.

The wells of CP (bottom) and PC (top) stand right of the array, each with its
n-tap ring as the body tie to the source strip. Over the array a tap bar
crosses the block's substrate ring, so every nfet is within 15 um of a p-tap,
and above the bar one n-well on VDD holds PD and PO, the bias feed and their
ring. DC sits in the substrate in the corner over the wells, 1.4 um clear of
the VDD well (``DC_CLEAR``), and sets the block's right edge.

The array numbers its units in the switching order of the primitive, which
hands out pairs of rows that are point symmetric about the centre, nearest
first. We give whole pairs to D1, so its centroid is the array's centre
exactly, and give NX and NBF the two middle rows. NX sits one half row
(1.40 um) below the centre. ``lsb_ref.UNIT_ELEMENTS`` holds the order.

.. list-table:: Array rows, bottom first
   :header-rows: 1

   * - Row
     - Unit
     - Element
     - Drain
   * - 0, 9
     - REFU_8, REFU_9
     - NGF
     - IG
   * - 1, 2, 3
     - REFU_7, REFU_4, REFU_3
     - D1
     - G1
   * - 4
     - REFU_0
     - NX
     - PCG
   * - 5
     - REFU_1
     - NBF
     - PBG
   * - 6, 7, 8
     - REFU_2, REFU_5, REFU_6
     - D1
     - G1

PD and PO are drawn device by device in two rows of three, PD PO PD under
PO PD PO. Both stacks run from VDD on the left to their drains on the right,
so they change rows at every column boundary in opposite directions, and the
two links of a boundary cross (one on metal 2, one on metal 3). Six devices
cannot share a centroid in two rows of three: the two centroids have the same
x, and PD's is a third of a row (2.43 um) below PO's. A metal 1 plate over
the facing gate contacts of both rows joins every gate on PDG. The bias feed
stands right of the pair in three rows (diode and two outputs, then two and
two), with its gate bars joined on a metal 1 riser over the diode's drain.

The array's drain pads are wired outside the primitive. D1's six pads join on
a metal 4 spine that reaches the array's gate pin G. The other pads leave on
short metal 3 stubs and turn to metal 4 over the right dummies, ahead of the
array's rail. NGF turns 0.9 um right of the pads and runs down to IG. NX turns
2 um right of them and runs between the wells to PC's drain and CP's gate.
NBF turns at the same place and runs up to the bias feed, whose gate riser
stands over the rail. G1 leaves row 8 to the left and rises 0.9 um left of the
pads to DC's source. PDG and PO run on metal 3 along the bottom of the VDD
well to the wells. Every port is on metal 3 or metal 4 at an edge: IREF, IB
and VDD at the top, GD on the right, IG and VSS at the bottom.

The drawn outline, over the ring's outer edge, is 76.31 by 47.88 um
(3,653 um2), as ``lsb_ref.draw_into`` gives it in a probe cell. Sign-off's
``lsb_ref.area_um2`` is the bounding box of the GDS, which is larger because
the ring's HV marker reaches 0.235 um further, and it has not been measured on
this drawing. The outline is under the 3,800 um2 we aimed for, but 8 um higher
than the 40 um we planned. The pfets decide the height: the six devices of PD
and PO are 16.94 by 7.00 um each and fit only in two rows of three, so the VDD
band, the tap bar and the top of the ring take 19 um over the array's
28.9 um. In ``sqrt_extractor`` the block stands in the left column over the
follower.

.. image:: ../build/pictures/lsb_ref.png

Checks
======

The manifest carries the unit-array check with ``pins`` false, since the
drains are wired inside the block and carry no D labels, and with the prefix
REF and the dummies' length (``dummy_l`` 1). It still counts the units,
dummies and channels and checks the switching order, and the first eight
units (NX, NBF and D1) and the whole array are centred. The ring check finds
four closed rings: the substrate ring with its tap bar on VSS, the VDD ring,
and the rings of PC and CP as body ties to their source strips. The unit tests
check D1's and NGF's centroids on the array's centre and NX's offset in the
built GDS, that REFU_0 swapped with REFU_2 fails the order check, and the PD
and PO centroids of the drawing.

``make check-layout`` passed on the block's first layout, which had elements
of two nfets and dummies of full length. Sign-off
(``signoff run signoff/sqrt_extractor.toml``) passed drc, lvs and pex on the
layout before the array took the prefix REF (Trims, section Placing the
DACs). Neither has a recorded result on the present drawing.
