===========
Calibration
===========

The extractor leaves the fab with a gain and an offset that move with the
corner and with mismatch. Untrimmed, the transfer error reaches 8.5 % of full
scale at ff_4v5. The tester trims both with the codes TGAIN[3:0] and TOS[4:0]
(Trims), and ``liroot.calibrate`` is the two-point calibration that chooses
them for one corner or one mismatch sample. The bench ``cal`` runs it at the
five corners and in 40 samples, each trimmed on its own, and measures the
rows ``transfer_error`` and ``offset`` at the chosen codes.

The method
==========

Every point is an operating point of the extracted extractor with IOUT at
3.0 V, solved as in Operating points of the extractor, and every code is set
with ``alter`` on the two code sources. The calibration goes in three steps.

1. The first batch measures iout at 0.1 V and 2.5 V at every gain code with
   the middle offset code 16, and iout at 1 V at every offset code with the
   middle gain code 8. The slope of iout against sqrt(vin) between the two
   calibration inputs is known at each gain code, and Python interpolates
   the code whose slope is K = 10 uA/V^0.5. The shift of each offset code
   from code 16 is read at 1 V.
2. The second batch sweeps the predicted gain code and its two neighbours
   over every third input of the range (9 points, 0.3 V apart, both ends
   among them). For each of them Python picks the offset code from the
   measured shifts that leaves the least worst error against K*sqrt(vin)
   while the residual offset (the intercept of the least-squares line of
   iout against sqrt(vin)) stays within 0.18 uA, 0.02 uA inside its row. The gain code of least worst error is
   kept, the lower one of two equal.
3. The last batch sweeps the 25 inputs at the chosen codes. Its worst error
   in percent of K*sqrt(2.5 V) is ``cal.transfer_error_pct`` and its
   intercept ``cal.offset_ua``. The bench prints both codes as well, and
   the ideal-trim error of the same sweep (its worst distance from the line
   through its two ends, ``cal.ideal_trim_error_pct``) for the row
   ``ideal_trim_error_mc``.

A prediction past either end of a DAC holds the code at that end. The bench
prints a line saying so (``cal: offset code held at 0: centring needs
-1.697 uA from the middle code``) and its figures judge the result, so the
calibration never exits with an error for a code. A missing, garbled or
truncated table, or an ngspice that ends before its batch, fails the bench.

The gain is predicted from two inputs and the choice is made over 9, since
the gain moves the curvature of the error as well as its slope. At ss_4v5 in
the old plan a one-pass prediction was a code off (finding 8 of the first
review). Setting the offset by the intercept alone would put the whole gain
residue at the top of the range, so the offset code centres the error.

Two processes a sample
======================

A calibration runs two ngspice processes. The first solves the start, a
fresh op at vin = 2.5 V and the middle codes, with gain codes 0 and 15 as in
every bench whose points change the gain code. The second holds the start's
nodesets and stays open for the three batches: ngspice runs in pipe mode
(``ngspice -p``), and Python writes each batch's commands to it once it has
read the tables of the batch before. So the netlist and the kit's models are
read and expanded once, and the choice between batches costs no process.
The first command of the second process solves the start again, which must
land within 1 nA of the start's own iout, and a point that fails there is
solved by the points solver from a start of its own, in processes of its
own. The bench's log ends with its processes, points and CPU time.

The mismatch seed comes only from ``.option seed`` in signoff's header. Both
processes read the same header and netlist in the same order, so they see
the same sample, and ``tests/test_cal_bench.py`` shows a device's threshold
unchanged across two codes of one process, and the same codes and figures
from two calibrations of one sample.

Results
=======

The figures below are from ``make test`` on 8 cores at the tree committed as
1959ce4 (``signoff run signoff/sqrt_extractor.toml``, bench ``cal``, and the
untrimmed error from bench ``dc``), on the extracted extractor. At the
corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed error
     - Gain code
     - Offset code
     - Transfer error
     - Residual offset
   * - tt
     - 0.77 %
     - 9
     - 14
     - 0.293 %
     - -0.005 uA
   * - ss_4v5
     - 7.62 %
     - 14
     - 14
     - 0.466 %
     - 0.077 uA
   * - ss_5v5
     - 7.01 %
     - 14
     - 13
     - 0.306 %
     - 0.002 uA
   * - ff_4v5
     - 8.49 %
     - 4
     - 15
     - 0.356 %
     - -0.004 uA
   * - ff_5v5
     - 8.26 %
     - 4
     - 15
     - 0.336 %
     - 0.016 uA

The rows ``transfer_error`` (at most 2.5 %) and ``offset`` (within 0.2 uA)
pass at every corner, with 2.03 % and 0.123 uA to spare at the worst. At
every corner the predicted gain code was kept.

In the 40 mismatch samples at tt, each trimmed on its own, the same run
gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Mean
     - Standard deviation
   * - transfer error (``transfer_error_mc``, at most 2.5 %)
     - 0.188 % (sample 26)
     - 0.667 % (sample 30)
     - 0.438 %
     - 0.118 %
   * - residual offset (``offset_mc``, within 0.2 uA)
     - -0.093 uA (sample 28)
     - 0.127 uA (sample 39)
     - 0.027 uA
     - 0.060 uA
   * - ideal-trim error of the final sweep (``ideal_trim_error_mc``, at
       most 1.5 %)
     - 0.238 % (sample 19)
     - 0.834 % (sample 32)
     - 0.389 %
     - 0.139 %

The gain codes ran from 7 to 11 (7 in 5 samples, 8 in 9, 9 in 14, 10 in 9,
11 in 3) and the offset codes from 9 to 19, 14 the commonest (9 samples). In
7 samples the neighbour's sweep beat the predicted gain code: in 6 the code
above it, in sample 39 the code below. No code reached an end of its DAC.

At 99d8523 the choice compared the codes on every other input (13 points)
and an untrimmed sweep gave the ideal-trim error. The corners chose the same
codes and gave the same figures; in the samples the transfer error had the
same worst (0.667 %, sample 30) and a mean of 0.436 %, the neighbour won in
8 samples, and the untrimmed sweep's ideal-trim error ran from 0.248 % to
0.804 %.

The codes of one sample are checked by a second simulation in
``tests/test_cal_bench.py``: a power-up transient (VDD and IREF ramped over
10 us, read at 30 us) at the chosen codes, at 0.1 V and 2.5 V, on the
schematic in sample 4, agrees with the calibration's own points within 2 nA.
Every figure of the bench is checked against the independent model
``liroot.model`` in the same file and in ``tests/test_calibrate.py``.

Faults
======

Two planted faults test the calibration at the ends of its DACs (finding 3
of the first review). Signoff's faults stage plants each in a copy, builds
and extracts it, and runs ``cal`` at the five corners (``make test`` at
1959ce4):

- ``no_i5`` drops I5 from the netlist and the layout. The offset DAC cannot
  take its 15.5 LSBs back, so the calibration chooses offset code 0 at every
  corner, and at the four corners other than tt prints that centring needs
  1.58 to 1.70 uA below the middle code, past code 0. The residual offset is
  0.251 uA at ss_5v5 and 0.203 uA at ss_4v5, outside the row's 0.2 uA, and
  0.042 to 0.131 uA at the other three, so ``offset`` fails at the slow
  corners only, by 0.051 uA and 0.003 uA. The transfer error stays at 0.64
  to 1.28 %.
- ``m13_one_third_transfer`` makes M13 4 units against M7's 12. The slopes
  predict gain codes 26.6 to 34.4, past code 15, where the calibration holds
  the code and says so. The transfer error is 20.1 % (ff_4v5) to 28.0 %
  (ss_4v5) against 2.5 %, and ``transfer_error`` fails at every corner.

The design review (The calibration) keeps both as rows.

Cost
====

A calibration solves 110 points where the middle gain code 8 is one of the
three it compares, since two of its inputs are then in the first batch, and
111 otherwise: the start again, 64 in the first batch, 21 in the second and
25 in the last. In the run above every corner and sample took its two
processes and no point needed a start of its own. With all eight cores busy
the 40 samples took 31.3 to 38.6 s of ngspice CPU each, 1,393.4 s in all,
and the five corners 187.4 s. At 99d8523, with the untrimmed sweep and 13
choice inputs, a calibration solved 134 or 145 points and the samples took
1,458.5 s in the same kind of run. Benches and the simulation budget sets
these against the time of CI on 2 cores.

Before the starts left the self-found nodes out of their nodesets and the
points destroyed their plots (Operating points of the extractor, section
Iterations and time), the calibration of tt sample 4 took 86.0 s on one core
of an otherwise idle machine; after, 32.2 s, with the same iterations at
every point and the same codes and figures (both with the untrimmed sweep).
