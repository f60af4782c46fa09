=====
Trims
=====

The extractor has two trims. TGAIN[3:0] sets the quarter-scale current, so I4
and the gain K = sqrt(I4/(4R)). TOS[4:0] adds whole LSBs of about 0.098 uA to
iout. Both are drawn at transistor level in four cells: the reference
``lsb_ref``, the decoder ``tos_decoder``, the offset DAC ``offset_dac`` and
the gain DAC ``gain_dac``. Every current of the trims is a ratio of equal
elements to IREF, so no trim depends on the resistor or on a threshold.

.. list-table:: Trim pins
   :header-rows: 1

   * - Pin
     - Function
   * - TOS[4:0]
     - offset code, 0 to 31; iout rises by one LSB a code
   * - TGAIN[3:0]
     - gain code, 0 to 15; the quarter-scale current is (20 + TGAIN) units of
       IREF / 57

A code pin must never float. Every bench ties each pin to VDD or VSS through
its own source, and a bench given a code outside 0 to 31 or 0 to 15 stops with
an error before ngspice runs. The benches that do not trim use offset code 16
and gain code 8.

The LSB chain
=============

The two offset rows leave the LSB a window of 3 %: at most 0.1 uA for the step
and at least 1.5 uA / 15.5 = 0.09677 uA for the range, with IREF at 9.95 to
10.05 uA. Mismatch has to stay inside that window too, in every one of 40
samples, so the chain from IREF to a unit was sized by its own mismatch runs.

IREF first flows into a reference diode of its own. The bias block's input
mirror cannot serve: its eight units of 4/3 run at a high gm/ID, and their
mean alone moves by about 0.7 % (one sigma) against any copy. In ``lsb_ref``
IREF flows into DC stacked over D1, six elements of three nfets of 2/20 in
series. One element (NX) feeds a pfet mirror PD to PO of three pfets of 6/16
each, and PO feeds the offset DAC's diode of 17 units in the same array as the
31 code units. The unit ratios give

    LSB = IREF * 1/6 * 1/17 = IREF / 102 = 0.09804 uA at 10 uA

which sits 1.3 % above the range side and 2.0 % under the step side. The
pfet mirror has a cascoded diode (PC over PD, CP over PO, each with its body on
its source), so PD and PO see the same source-drain voltage at every supply.
NX has no cascode, because at 4.5 V the pfet stage leaves it only 1.2 V.

A stack of devices is not equal to one device of the stack's length in the
kit's models. A diode of 20 single 0.5/19 nfets and one pair, which would give
IREF / 102.5 against 5-device units, gave units 10 % low at tt and moved by
3 % over the corners. So every ratio of the chain is a count of equal
elements, and the DAC's diode is made of DAC units.

The chain's mismatch run (``python3 characterisation/lsb_chain.py``, table
``characterisation/lsb_chain.toml``) puts the reference and the 48 units of
the DAC's array on the kit's models, with the code units' drains at 2.0 V, at
the five corners and in 40 samples at tt (``.option seed`` 1 to 40). With
elements of two nfets the mean LSB had a sigma of 0.37 % and one sample of 40
had a unit of 0.10003 uA. Three nfets an element cut it to 0.31 %, since the
element NX dominates, and every sample held.

.. list-table:: LSB chain at the corners (``characterisation/lsb_chain.toml``)
   :header-rows: 1

   * - Corner
     - IREF
     - mean unit
     - against IREF / 102
     - half range
   * - tt
     - 10.00 uA
     - 0.09806 uA
     - +0.016 %
     - 1.520 uA
   * - ss_4v5
     - 9.95 uA
     - 0.09736 uA
     - -0.190 %
     - 1.509 uA
   * - ss_5v5
     - 10.05 uA
     - 0.09859 uA
     - +0.063 %
     - 1.528 uA
   * - ff_4v5
     - 10.05 uA
     - 0.09846 uA
     - -0.075 %
     - 1.526 uA
   * - ff_5v5
     - 9.95 uA
     - 0.09765 uA
     - +0.101 %
     - 1.514 uA

Over the 40 samples the mean unit is 0.09810 uA with a sigma of 0.307 %, the
least mean gives a half range of 1.509 uA and the largest unit is 0.09972 uA.
The unit itself is 5 x 0.5/19, sized by its own run (Offset DAC unit sizing).

Offset DAC
==========

The 31 code units sink from IOUT. Each reaches the shared node S through its
switches, and one nfet cascode of 4/4 joins S to IOUT with its gate on the
IREF node (DC over D1, 3.61 to 3.76 V at the corners), so S sits near 2 V
and every unit's drain stays well above the 1.0 V that the unit needs. An
off unit's drain floats down to VSS and its current stops.

Unit k = 8r + c is on when k < TOS. Its switches are three nfets of 0.42/0.5
in its current path: one on the line of its own row (row full) in parallel
with two in series, on the row above (full) and its column line. Row 0 has no
row above, so its series branch is the column switch alone. Row 3 is never
full, and units in column 7 have no column branch. The decoder ``tos_decoder``
makes the lines from 16 gates of the library:

.. list-table:: Decoder lines
   :header-rows: 1

   * - Line
     - On when
   * - FULL0, TOS4, FULL2
     - rows 0, 1, 2 are full (TOS >= 8, 16, 24)
   * - COL0 to COL6
     - TOS[2:0] > c, with TOS2 itself as COL3

With the row above in the series branch in place of a line for the partial
row, the decoder needs no partial-row lines. The function is the same: when a
unit's own row is full the parallel switch conducts, and otherwise the series
branch conducts only in the partial row. A test walks all 32 codes through the
gates and the switch networks, and the trim bench sees every code.

I5 carries a fixed 15.5 LSB from the bias block, so code 15.5 cancels it. The
bias block's fixed part is 1.50 uA, 1.3 % (0.2 LSB) under 15.5 of these LSBs.

Gain DAC
========

NGF, two elements of D1, sinks IREF / 3 from a diode of 19 pfet units of
0.5/10, so a unit carries IREF / 57 = 0.1754 uA. Twenty units always feed the
cascode (4 x 3/4, gate VCP) into IQ, and bit b adds 2^b units through a pfet
switch driven by an inverter. The quarter-scale current runs from 3.51 uA at
code 0 to 6.14 uA at code 15, so I4 from 14.0 to 24.6 uA in steps of 0.70 uA.
The gain DAC replaces the bias block's own quarter-scale copy, which the block
no longer has.

The trim bench
==============

Bench ``trim`` runs the extracted extractor at vin = 1 V and IOUT = 3.0 V.
Behavioural bit sources drive TOS and TGAIN from two code sources, and each
code gets an operating point of its own (``alter`` and ``op``), all in one
ngspice process on one mismatch sample, solved from a start of the block's
own solution at vin = 1 V (Operating points of the extractor). It prints
``offset_step_ua`` (largest change between adjacent codes),
``offset_range_ua`` (half the change from code 0 to 31), the least step, the
mean LSB and the chain's error against IREF / 102. At the corners it also
runs the 16 gain codes at vin = 0.5 V and 2.0 V with offset code 16 and
prints I4 at codes 0 and 15 and the largest and least step. The points at
2.0 V have a start of their own at that input, since a step up of 1 V from
the first start does not converge. I4 comes from the slope of iout against
sqrt(i_in), with i_in = 12 ISENSE, since iout = sqrt(I4 i_in)/2 + const, so it
is the I4 the transfer sees. Mismatch samples skip the gain codes, which
would double the bench's time and feed no row of theirs.

The kit's res_xhigh_po squares a voltage in its body expression, which
overflows when a Newton step lands far outside the rails, and ngspice prints
an error for the step it then rejects (for ``^``, or for ``-`` as inf - inf).
``liroot.measure.simulator_errors`` passes that one message when it names the
resistor's body source.

The bench first swept the code source with one DC analysis, then gave every
code a fresh op with four solver settings in turn. Both stepped into false
points in sample 25, and the second one took 70 s a sample and 116 s at tt.
From a start the bench now takes 17 s a sample and 38 s at tt with the gain
codes (the CPU table of Operating points of the extractor).

On the schematic at tt (``tests/test_trim_bench.py``) the step is 0.0981 uA
and the range 1.520 uA. One unit's current from the DAC's own operating point
(the diode feed over 17) is 0.0981 uA, and the test holds the step within 2 %
of it and the range within 2 % of 15.5 times it.

Floorplan
=========

The trims sit over the extractor's first layout. ``lsb_ref`` stands over the
follower in the left column. Over it and over the core runs a band of seven
metal 4 tracks (VSS, VDD, IB, IOUT, IG, GD and IREF), and the offset DAC sits
on the band at the left edge. The DAC's lines come out of its top edge at its
right end, and the decoder stands beside them with its pins on its left edge,
2.6 um away, so each line crosses the gap on metal 4. The gain DAC sits over
the core under the decoder, on a second band of five tracks (IG, VSS, VDD, IQ
and VCP). Its VCP, IQ, VDD and VSS leave its top edge and come down its right
side to that band, and every band reaches the channel of metal 3 verticals
between the left column and the core. IB runs down the block's left edge to
the bias block's IREF, and the decoder's VDD and VSS come down the gap to the
gain DAC's.

The offset DAC's GD, VCD, IOUT and VSS leave its bottom edge into the band.
Via stacks between metal 3 and metal 4 are no wider than a track, because the
DAC's lines are only 0.7 um apart. The two unit arrays carry prefixes on their
instance names (REF and OFF), so the array check reads each one inside the
extractor, and the logic check of the decoder and the gain DAC counts only
the devices inside each block's outline.

.. list-table:: Areas (``signoff run signoff/sqrt_extractor.toml``)
   :header-rows: 1

   * - Cell
     - Size
     - Sign-off area
     - Budget (the architecture, section Area)
   * - ``lsb_ref``
     - 76.3 x 47.9 um
     - 3,712 um2
     - (in the offset DAC's 9,000 um2)
   * - ``offset_dac``
     - 113.1 x 67.8 um
     - 7,758 um2
     - 9,000 um2 with the decoder
   * - ``tos_decoder``
     - 25.6 x 23.4 um
     - 620 um2
     -
   * - ``gain_dac``
     - 40.4 x 52.2 um
     - 2,110 um2
     - 2,500 um2
   * - ``sqrt_extractor``
     - 180.1 x 219.6 um (bounding box)
     - 39,557 um2
     - 40,000 um2 (the locked row ``area``)

Sign-off's area is the bounding box of the GDS, which takes in the implants
beyond the rings. The extractor holds 1.1 % under the area row. The free
space left is beside the follower and the reference (about 17 by 50 um) and
over the gain DAC right of the decoder (about 35 by 30 um).

Magic names a generated device's cell after a 30-bit hash of its parameter
values, and a second device whose values hash the same is drawn into the
first one's cell. In the extractor the follower's nfet dummies (4/8) and the
DAC's cascode (4/4, gate contacts below only) met that way, and both drew
wrong. ``liroot.layout.magic`` now names the cells by a 64-bit hash of keys
and values, and ``tests/test_magic.py`` draws the pair.

Results
=======

Every figure below is from ``signoff run signoff/sqrt_extractor.toml`` on the
extracted extractor, with IREF from the corner parameter ``iref``, offset
code 16 and gain code 8 where a code is held.

.. list-table:: Offset DAC at the corners
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_4v5
     - ss_5v5
     - ff_4v5
     - ff_5v5
   * - offset_trim_step (uA)
     - at most 0.1
     - 0.0981
     - 0.0974
     - 0.0986
     - 0.0985
     - 0.0977
   * - offset_trim_range (uA)
     - at least 1.5
     - 1.5199
     - 1.5093
     - 1.5283
     - 1.5260
     - 1.5135
   * - offset_least_step (uA)
     - at least 0.09
     - 0.0981
     - 0.0974
     - 0.0986
     - 0.0984
     - 0.0976
   * - lsb_chain_error (%)
     - none
     - 0.022
     - -0.180
     - 0.073
     - -0.079
     - 0.095

.. list-table:: Gain DAC at the corners
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_4v5
     - ss_5v5
     - ff_4v5
     - ff_5v5
   * - gain_dac_low (uA)
     - none
     - 13.97
     - 13.79
     - 13.84
     - 14.28
     - 14.09
   * - gain_dac_high (uA)
     - none
     - 23.14
     - 22.95
     - 23.00
     - 23.54
     - 23.19
   * - gain_dac_step (uA)
     - none
     - 0.662
     - 0.660
     - 0.661
     - 0.669
     - 0.657
   * - gain_dac_least_step (uA)
     - at least 0.2
     - 0.560
     - 0.559
     - 0.559
     - 0.565
     - 0.554

I4 at tt runs 0.5 % under the unit ratios at code 0 (14.04 uA) and 5.8 %
under at code 15 (24.56 uA), where the quadratic cell leaves the square law and the
slope reads low.

The largest and least gain steps carry up to about 0.04 uA of the solver's
precision: I4 comes from the difference of two points 1.5 V apart, and a
point reached from a start at another gain code can stop a few nA short
(Operating points of the extractor, section Precision). Before, with a fresh
op at every point, they read 0.628 and 0.598 uA at tt.

In the 40 mismatch samples at tt the largest step is 0.0980 to 0.0996 uA
(mean 0.0989, sigma 0.0004 uA), the least step 0.0964 to 0.0981 uA and the
half range 1.5083 to 1.5313 uA (mean 1.5201). The chain's error in those
samples has a sigma of 0.354 %, against 0.307 % in the chain's own run, which
leaves out the DAC's switches and its cascode.

Sample 25 gives a largest step of 0.0988 uA and a least one of 0.0975 uA.
Its old figure of 0.355 uA was the solver's, as we had taken it to be. A fresh
op of that sample lands on R's false solution (node A at 7.07 V), and the
old bench's second solver setting stood ngspice's pseudo-transient point in
for it, which had not settled. The bench now starts that sample from a
power-up transient, and its points agree with a power-up transient of codes 6
to 10 within 0.043 nA (Operating points of the extractor). Samples 16 and 22
needed a second start for some codes, and every other sample one.
