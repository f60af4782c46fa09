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
IREF node (DC over D1, about 2.9 V), so S sits near 2 V and every unit's drain
stays well above the 1.0 V that the unit needs. An off unit's drain floats
down to VSS and its current stops.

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
Once the gain DAC is placed, the bias block no longer makes a quarter-scale current
of its own (its layout without one is in the history, commit bd44db9).

The trim bench
==============

Bench ``trim`` runs the extracted extractor at vin = 1 V and IOUT = 3.0 V. A DC
sweep of a code source drives TOS through behavioural bit sources, so all 32
codes run in one ngspice process on one mismatch sample. It prints
``offset_step_ua`` (largest change between adjacent codes), ``offset_range_ua``
(half the change from code 0 to 31), the least step, the mean LSB and the
chain's error against IREF / 102. At the corners it also sweeps TGAIN at
vin = 0.5 V and 2.0 V with offset code 16 and prints I4 at codes 0 and 15 and
the largest and least step. I4 comes from the slope of iout against
sqrt(i_in), with i_in = 12 ISENSE, since iout = sqrt(I4 i_in)/2 + const, so it
is the I4 the transfer sees. Mismatch samples skip the gain sweeps, which
would double the bench's time and feed no row of theirs.

We used a DC sweep and not ``alterparam`` with ``reset`` and one ``op`` a
code. Under the kit's start-up (``ngbehavior=hsa``) every solution of the
extractor starts with dynamic gmin stepping, about 1 s on the schematic, and
an ``op`` after ``reset`` also parses the circuit again. The kit's
res_xhigh_po squares a voltage in its body expression, which overflows when a
Newton step lands far outside the rails, and ngspice prints an error for the
step it then rejects. ``liroot.measure.simulator_errors`` passes that one
message when it names the resistor's body source, and the bench still
requires node A on vin at every code.

On the schematic at tt (``tests/test_trim_bench.py``) the step is 0.0981 uA
and the range 1.520 uA. One unit's current from the DAC's own operating point
(the diode feed over 17) is 0.0981 uA, and the test holds the step within 2 %
of it and the range within 2 % of 15.5 times it.

Placing the DACs
================

The four cells are laid out and pass drc, lvs and pex on their own
(``signoff run signoff/sqrt_extractor.toml``), but they are not placed in
``sqrt_extractor`` yet, so the extractor has no trim pins and the trim bench
stops with an error on it. Its rows stay open in the pending list, and the
extractor keeps the bias block's fixed quarter-scale copy until the gain DAC
replaces it.

.. list-table:: Areas of the trims' cells (``signoff run signoff/sqrt_extractor.toml``)
   :header-rows: 1

   * - Cell
     - Outline
     - Area
     - Budget (the architecture, section Area)
   * - ``lsb_ref``
     - 76.3 x 47.9 um
     - 3,653 um2
     - (in the offset DAC's 9,000 um2)
   * - ``offset_dac``
     - 113.1 x 67.8 um
     - 7,672 um2
     - 9,000 um2 with the decoder
   * - ``tos_decoder``
     - 25.6 x 22.7 um
     - 601 um2
     -
   * - ``gain_dac``
     - 40.4 x 52.2 um
     - 2,110 um2
     - 2,500 um2

With the extractor's present 23,720 um2 they come to 37,756 um2 against the
40,000 um2 row, so they fit only if nearly all of the extractor's free space is
used. The extractor is 179.3 um wide. A strip over it can be at most 92 um
high, and the offset DAC (68 um) with the gain DAC and the decoder beside it
fills its width. The reference then needs the free corner over the follower,
which is 36 um high against its 48 um. The decoder's pins are on its right
edge, while the DAC's line inputs are at the right of its top edge, so the
decoder can only sit over the DAC's array, which makes the strip too high.
The next layout of the extractor has to take the free corner's height from
the left column or reshape the reference, and bring the decoder's pins out on
its left edge.

The short dummies of the two arrays (``dummy_length``, 1 um) keep the end
units' neighbouring gate edges and took the offset DAC from 10,114 to
7,672 um2 and the reference from 5,446 to 3,653 um2. Every unit of a
one-column array has the same neighbours on both sides, so the dummies there
are for the rows' ends alone.

Results
=======

On the schematic at tt (``tests/test_trim_bench.py``) the trim bench gives a
step of 0.0981 uA, a range of 1.520 uA, I4 of 14.0 uA at gain code 0 and
23.1 uA at code 15. The slope reads I4 about 6 % under the unit ratios at code
15, where the quadratic cell leaves the square law. The corners and the
40 samples of the LSB come from the chain's run above. The rows on the
extracted extractor wait for the DACs' placement. With them come two rows of
our own: the least offset step at least 0.09 uA at the corners and in every
sample (a lost or doubled unit, or a wrong line of the decoder, fails it), and
the least rise of I4 between gain codes at least 0.2 uA against a nominal
0.70 uA. signoff takes no pending row for a row of our own, so they are added
when the bench can run.
