==========
Follower
==========

The follower forces vin onto R = 50 kOhm of res_xhigh_po between node A and
VSS. A two-stage OTA compares vin with A and drives the gate of M5, an
nfet_g5v0d10v5 current follower whose source is A and whose drain is IIN, the
core's diode M6. So M5 carries i_in = vin/R up to the core. M5 sits in its own
isolated p-well with its body on A, over a deep n-well tied to VDD.

The first stage is a PMOS pair (M1 on VIN, M2 on A) with an NMOS mirror load
whose diode M3 is on M2's side, so the first stage's output D1 is M1's drain.
The second stage MG is an NMOS common source on D1 with a pfet source as its
load, and drives G5. The loop is compensated by a Miller capacitor from D1 to
G5 in series with a zero resistor RZ, so the zero sits in the left half plane.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VIN
     - input, 0.1 V to 2.5 V, gate of M1 only
   * - IIN
     - M5's drain, to the core's diode M6
   * - VBP
     - gate voltage of a pfet diode of the bias unit (2/8) at 2.5 uA, from the
       bias block
   * - VDD, VSS
     - supply; the deep n-well under M5 is tied to VDD inside

Sizing
======

Every current source is a whole number of the bias unit (pfet 2/8, gate on
VBP, source on VDD), so the OTA takes exactly 6 units, 15 uA. None is cascoded.
The sizes are constants in ``liroot/cells/follower.py``.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
     - Why
   * - MT (tail)
     - 2 units, 5 uA
     - keeps 0.55 V at vin = 2.5 V and 4.5 V (ss), where the pair's source sits
       near 3.95 V
   * - MS (second stage load)
     - 4 units, 10 uA
     - sets the second pole and the right-half-plane zero well above the loop's
       unity gain
   * - M1, M2
     - 2 units of 4/4 each, ABBA
     - offset, from the mismatch run below
   * - M3, M4
     - 2 units of 4/8 each, two rows
     - the load's threshold mismatch dominated with 2/4 units
   * - MG
     - 4 units of 4/4
     - same current density as M3 and M4 (W/L 4 against 1 at 4 times the
       current), so the systematic offset stays below 0.03 mV
   * - M5
     - 4 fingers of 5/1
     - 1.0 V of VGS at 59 uA, so G5 keeps 1.0 V below VDD at 4.5 V
   * - CC
     - 2 units of cap_mim_m3_1 10/10 (0.41 pF)
     - unity gain of 3.5 to 7 MHz over the corners and the three inputs
   * - RZ
     - 2 strips of res_xhigh_po_1p41, l = 7 (about 21 kOhm)
     - moves the Miller zero into the left half plane; with RZ at 4.6 kOhm
       the margin was 59.2 degrees at ff_4v5
   * - R
     - 4 strips of res_xhigh_po_1p41, l = 8.43 (50 kOhm)
     - as the res_50k sample

The pair was sized by a mismatch run of the kit's models
(``python3 characterisation/follower_offset.py``, which writes the deck
``characterisation/follower_offset.sp`` and the table
``characterisation/follower_offset_tt.toml``). It runs the follower alone, M5's
drain held at 3.5 V, for 40 seeds at tt, and fits a*sqrt(vin) + b through the
two ends of K*sqrt(i_in * 50 kOhm), as the two-point trim would.

.. list-table:: Offset over 40 samples (tt, 5 V)
   :header-rows: 1

   * - Pair, load
     - Offset sigma
     - Worst offset
     - Worst transfer error
   * - 4/4, 2/4
     - 4.64 mV
     - -10.8 mV
     - 0.34 %
   * - 4/4, 4/8 (chosen)
     - 3.68 mV
     - -9.2 mV
     - 0.28 %
   * - 6/6, 4/8
     - 2.77 mV
     - -6.4 mV
     - 0.19 %

An offset of 1 mV costs about 0.03 % of full scale after trim. The core uses up
to 0.8 % of the 1.5 % budget, so 0.28 % leaves room without the wider pair.

Results
=======

The stability bench breaks the loop in a copy of the netlist: every pfet whose
gate is on A moves to a new node, and a 0 V source with an ac of 1 joins A to it
(Middlebrook voltage injection, exact here because the gates draw no current).
It prints the worst phase margin of vin = 0.1 V, 1 V and 2.5 V, the least
unity-gain frequency, each point's own, and the worst distance of A from vin.
The ac bench prints the -3 dB bandwidth from VIN to IOUT at vin = 1 V, the
supply rejection at 1 kHz and the low-frequency gain. Both run on the
extracted extractor (``sqrt_extractor``): the ac bench feeds the locked
bandwidth and PSRR rows, and the stability bench the row ``phase_margin`` of at
least 60 degrees. Their figures on the whole extractor are in its own document
(Square-root extractor, whole). The tests run them on
``tests/cases/follower_harness.spice``: the follower, ``sqrt_core`` and ideal
sources for the bias block, with the same ports as the extractor
(``LIROOT_FOLLOWER_SITE=follower_harness,follower,A,xdut.xfollower``). The
figures below are from that harness.

.. list-table:: Schematic, in the harness
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity gain (least)
     - Bandwidth
     - PSRR at 1 kHz
   * - tt
     - 76.7 deg
     - 4.02 MHz
     - 7.74 MHz
     - 32.8 dB
   * - ss_4v5
     - 80.4 deg
     - 3.56 MHz
     - 6.41 MHz
     - 36.5 dB
   * - ss_5v5
     - 81.5 deg
     - 3.51 MHz
     - 6.33 MHz
     - 27.0 dB
   * - ff_4v5
     - 71.2 deg
     - 4.61 MHz
     - 9.57 MHz
     - 37.1 dB
   * - ff_5v5
     - 71.8 deg
     - 4.55 MHz
     - 9.40 MHz
     - 26.7 dB

With the follower's extracted netlist (capacitance only) in the same harness
the worst margin is 67.2 degrees at ff_4v5 and the least bandwidth 6.38 MHz at
ss_5v5. At vin = 2.5 V and VDD = 4.5 V A is within 0.03 mV of vin at every
corner. At ss the pair's tail keeps 0.55 V and G5 sits 0.98 V below VDD, and at
ff (R low, i_in = 59 uA) they keep 0.61 V and 1.02 V, with 0.52 V across M5.
The supply rejection is a stretch row and has not been traced to its source.
The unity gain at vin = 1 V and tt (5.80 MHz) agrees within 8 % with gm1/(2 pi CC) times
M5's follower gain from the operating point (6.28 MHz,
``tests/test_stability_bench.py``).

Note that the kit's res_xhigh_po turns its resistance negative for volts across
one strip, so ngspice can settle on a false operating point with R's inner
nodes far outside the rails (A at 7.2 V for vin = 0.1 V at ss_5v5, for
example). Which algorithm escapes it differs from point to point. Each bench
therefore runs its deck with the default algorithm, then with source stepping,
then with gmin stepping, and takes each point from a run where A is within
0.1 V of vin. The characterisation also takes a point again when the current
in R is off the sample's own smooth curve.

Layout and area
===============

The blocks stand on both sides of one routing channel of six metal 3 tracks
(VSS, G5, D1, D2, A and VDD). The pair and the bias rows share one n-well at
the top left, with R and RZ in one substrate ring beside them. The capacitor
sits over the resistors, which hold no metal 3 or 4, and its pins leave over
its top edge and come down on its right. Below the channel are the load
mirror, MG in its own ring, and M5 in its isolated p-well. Every pin reaches
its net on a metal 4 vertical, or on its metal 2 riser for the pair and the
resistors. TAIL, VBP and CZ stay within the top row on short metal 3 wires
along the rings' bottom lines.

.. list-table:: Pins
   :header-rows: 1

   * - Port
     - Pin
   * - VDD, VSS
     - their channel tracks (metal 3)
   * - VBP
     - its wire under the bias rows (metal 3)
   * - VIN
     - the pair's M1 gate riser (metal 2)
   * - IIN
     - M5's drain track over the device (metal 2)

The block passes DRC, LVS and extraction, and ``make check-layout``. Its area
is 3,382 um2 (92.0 by 36.7 um, signoff's ``follower.area_um2``) against the
3,000 um2 and 400 um2 budgets of the follower and R together. R's own strips
and ring, drawn alone as ``res_50k``, take 253 um2, so the follower without R
comes to about 3,130 um2, 4 % over its own share. The mimcap array check is not
run on this block, because it reads every device of the cell as a capacitor
unit.
