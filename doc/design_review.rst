=============
Design review
=============

The plan of the square-root extractor was reviewed before design work began,
against the requirements (the architecture, section Specification) for ordinary
operation, for limits, errors and mode changes, and for the current, area and
time budgets. Every finding was shown with a failing case in numbers, mostly
from operating points on the kit's models with ideal sources around the part
under study. Those runs were made for the plan and are not kept here, so each
figure of the first table is marked as from the plan, not reproduced here,
unless the command that repeats it is named. The plan now carries a fix for
each finding and no requirement was eased. The findings are listed below in
the order they were raised. The last column names the test or signoff row that
covers each one or, where the part is not built yet, the open row of the
pending list that will.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The offset LSB moved with the supply and with IREF, and the benches
       fed an ideal IREF, so CI could not see it.
     - A plain 0.5/20 PMOS unit moved 3.1 % between 4.5 V and 5.5 V at ss,
       which gave a step of 0.10005 uA at ss_5v5 against the 0.1 uA limit.
       With IREF 2 % low the half span fell to 1.488 uA, under the 1.5 uA
       limit. These figures are from the plan, not reproduced here.
     - high
     - Every stage from IREF down to the LSB is cascoded, and so is every
       unit. The LSB is set to 0.0978 uA, and the extreme corners carry IREF
       at plus and minus 0.5 % through the corner parameter ``iref`` (the
       architecture, section Bias and the reference current).
     - ``sqrt_extractor:spec:offset_trim_step`` and
       ``sqrt_extractor:spec:offset_trim_range`` at the five corners with
       ``iref``
   * - The step row ran only at the corners, where the DAC has no mismatch.
     - The 15-to-16 step of a binary DAC has a sigma of sqrt(31) units. With
       a unit sigma of 1.4 %, 85 % of the dies failed the step or the range
       row (from the plan, not reproduced here).
     - high
     - The offset DAC is unary, with 31 cascoded units in strong inversion and
       a unit sigma of at most 0.5 % (the architecture, section Signal path).
     - ``sqrt_extractor:spec:offset_trim_step_mc`` and
       ``sqrt_extractor:spec:offset_trim_range_mc`` over 40 samples
   * - The calibration did not say what happens past the ends of a DAC, and
       the M13 fault could not be drawn.
     - M13 at 1/3 needs I4 = 9.35 uA (gain code -12.5), and a dropped I5
       needs offset code 66.5 (from the plan, not reproduced here). A
       calibration that stops with an error there turns the fault into a
       crash, which signoff does not count as a catch. A third of a 4-unit M7
       is 4/3 of a unit.
     - high
     - Codes are held at their limits, printed and judged by their figures.
       M6 and M7 have 12 units and M13 has 3, so the fault is 4 units (the
       architecture, sections Signal path and Calibration).
     - The fault ``m13_one_third`` (M13 drawn with 4 units), caught by the
       row ``core_transfer_error`` at 4.70 to 4.84 % in
       ``signoff run signoff/sqrt_extractor.toml``.
       ``open:calibration`` with its unit tests at both limits of each DAC,
       and ``open:fault:no_i5``
   * - The I4 source and sink were copied at the wrong drain voltages.
     - The sink's drain sat at 0.95 V against 1.4 V on its diode, which put
       0.27 to 0.53 uA into M14 at vin = 0.1 V (15 to 30 % of the input).
       ss_5v5 then needed I4 of 24.2 to 25.3 uA, above the old 24 uA top of
       the gain DAC, and ff needed 15.8 uA, below its 16 uA bottom. These
       figures are from the plan, not reproduced here.
     - high
     - I4 and its sink are cascoded x4 copies of one trimmed quarter-scale
       current, with at least 12 um2 of gate per unit. M7's drain is held at
       M6's, and the gain range is now 14.0 to 24.5 uA in 0.7 uA steps (the
       architecture, section Signal path).
     - The rows ``core_transfer_error`` (0.37 to 0.49 % at the five corners)
       and ``core_transfer_error_mc`` (worst of 40 samples 0.67 %) on the
       extracted ``sqrt_core`` in
       ``signoff run signoff/sqrt_extractor.toml``, then
       ``sqrt_extractor:spec:transfer_error`` at ss_5v5 and ff_5v5 and the
       gain code that ``open:calibration`` prints
   * - The supply estimate was too low.
     - The estimate used i_in = 50 uA and counted I4 once. At ff_5v5 R is
       42.5 kOhm, i_in is 58.8 uA and M7 carries 60.4 uA. With a diode for
       the trimmed I4 and its source and sink copies, the total reached 235
       to 255 uA against the 250 uA limit. These figures are from the plan,
       not reproduced here.
     - high
     - The trimmed current is made at quarter scale and mirrored up x4, and
       its quarter copy serves as I5. OTA and bias take at most 40 uA (the
       architecture, section Bias and the reference current), and the budget
       is made at ff_5v5 with low R (about 198 uA, from the plan, not
       reproduced here).
     - ``sqrt_extractor:spec:supply_current`` at every corner
   * - ngspice does not apply tc1 and tc2 of res_xhigh_po.
     - The kit writes the resistor body as a voltage-dependent expression, so
       it reads 51.74 kOhm at -40 C, 27 C and 125 C alike and the temperature
       row and the crossings would look better than they are. With the kit's
       coefficients the fast-hot crossing needs I4 of 13.5 uA and slow-cold
       needs 27.2 uA, both outside the gain range. These figures are from the
       plan, not reproduced here.
     - medium
     - Every run away from 27 C scales the sheet resistance by the kit's tc1
       and tc2 explicitly. The crossings that run out of gain range are
       listed.
     - ``open:study:crossings`` and the stretch row
       ``sqrt_extractor:spec:temperature_error``
   * - The plan claimed a zero output for vin at or below zero.
     - I16 collapses while I5 stays, so IOUT sources about 5 uA (4.98 uA on
       the extracted quadratic cell with no source/sink excess, from
       ``signoff sim signoff/sqrt_extractor.toml zero_input --corner tt``).
       The sunk output lies between -5 uA and +0.6 uA for a 1 % mismatch
       between the I4 source and sink (from the plan, not reproduced here),
       and in the modulator the plate rises to the PMOS compliance.
     - medium
     - The claim is corrected. The modulator must read code 0 there and
       recover within one decimation window after vin returns to 0.1 V (the
       architecture, section Modulator).
     - ``open:cell:dsm1``, whose bench keeps vin = 0 V and -0.2 V as cases
   * - A single pass of the calibration missed the gain code and left the
       gain residue at one end of the range.
     - At ss_4v5 the predicted code 11 gave 0.97 % against 0.45 % at code 12,
       because the cell's gain moves with I4. Setting the offset from the
       intercept put the whole residue at the top of the range (1.57 % at tt
       against 0.63 % when centred). These figures are from the plan, not
       reproduced here.
     - medium
     - The calibration tries the predicted gain code and both neighbours,
       then sets the offset code that centres the error while the residual
       offset stays inside its row.
     - ``sqrt_extractor:spec:transfer_error``, and ``open:calibration`` with
       its unit tests of the code choice
   * - Loading the kit's library through ``.lib`` made the calibrations too
       slow for CI.
     - ``.lib sky130.lib.spice`` takes ngspice 6 to 8 s to load. Three starts
       for each of 45 calibrations, plus the two spec faults, came to about
       57 minutes of CPU before DRC, LVS and the modulator. Through direct
       includes a 15-point deck ran in 0.64 s against 6.2 s. These figures
       are from the plan, not reproduced here.
     - medium
     - Every deck loads the models through signoff's header or the same
       direct includes. A calibration starts at most two ngspice processes
       with alterparam and reset inside each, and sign-off runs once in CI.
     - Every deck that loads models through signoff's header (the ``core``
       bench does), and the stage times that ``.ci/run`` prints
   * - LVS catches a mirror-drain short only where it joins two nets.
     - A short from drain to gate on the diode M6 joins nothing new and passes
       LVS.
     - medium
     - The planted short joins M7's drain to M13's drain.
     - The fault ``mirror_drain_short``, a metal 3 strap from M7's drain
       (net X) to M13's drain (IOUT) in ``sqrt_core``, caught by ``lvs`` in
       ``signoff run signoff/sqrt_extractor.toml``
   * - Mismatch draws depend on the order of the netlist.
     - One extra kit instance ahead of the device under test moved a resistor
       by 0.66 % at seed 7 (from the plan, not reproduced here).
     - medium
     - Every ngspice run of a sample uses the same netlist in the same order.
     - ``open:calibration``, whose unit test runs the calibration's own decks
       twice and compares them

Found while designing
=====================

Two cases came up while the current path around the quadratic cell was sized,
and one while the offset DAC's unit was sized.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A short pfet cascode draws body current at high drain voltage.
     - Under M7 the cascode holds about 3.4 V at ff and 5.5 V. At L = 2 um
       its drain current exceeds its source current by 19.2 % at 20 uA, so
       M7 would deliver about a fifth more than M6 takes. At L = 4 um the
       difference is 0.007 %. Both percentages are printed by
       ``ngspice -b characterisation/pfet_cascode_body.sp``, whose gate and
       drain voltages (2.7 V and 1.0 V) put the 3.4 V across the cascode.
     - high
     - Every cascode of the core is at least 4 um long.
     - ``characterisation/pfet_cascode_body.sp`` and its test
   * - Mismatch of the I4 source and sink reaches M14 directly.
     - In a schematic study, single-unit references of 16 um2 at about
       0.34 V of overdrive left the worst of 20 samples well above the core's
       1 % share of the error. The study is not kept in the repository and is
       not reproduced here.
     - high
     - The I4 copies carry 2.5 uA a unit on 48 and 50 um2 units, with
       two-unit references, so that each mirror can be drawn on a common
       centroid. The overdrive of about 0.5 V comes from the sizing runs on
       the schematic, which are not kept either and are not reproduced here.
     - ``core_transfer_error_mc``, worst of 40 samples 0.67 % after
       extraction in ``signoff run signoff/sqrt_extractor.toml``
   * - The planned offset-DAC unit misses its sigma, and cannot be one
       device.
     - The nfet's model bins end at L = 20.2 um, so a 0.5/76 unit does not
       simulate. Its stack of 4 x 0.5/19 reaches a current sigma of 0.519 %
       at ff over 400 units, against 0.5 %.
     - high
     - The unit is 5 x 0.5/19 (0.425 % at ff), drawn as one five-finger
       device a unit. The array of 31 takes 5,525 um2 instead of about
       5,000 um2.
     - ``python3 characterisation/dac_unit.py`` and its test, which repeats
       the tt run and checks where the bins end

Points that held
================

These points were checked in the same review and needed no change. Their
figures are from the plan, not reproduced here, except the fit of the
quadratic cell, which the ``core`` bench repeats.

* The translinear identity holds with isolated bodies, at 0.28 % with ideal
  sources at tt, ss and ff against 2.66 % with grounded bodies. The ``core``
  bench checks the extracted quadratic cell at all five corners through the
  row ``quadratic_law`` (figure ``core.fit_error_pct``, at most 0.6 %), and
  ``signoff run signoff/sqrt_extractor.toml`` gives 0.27 to 0.29 % there. The
  grounded-body figure is not reproduced here.
* The output subtraction is right, and so are its current directions.
* Every device stays in saturation at 4.5 V with vin = 2.5 V. M5's gate sits
  at 3.51 V and its drain-source voltage is 0.45 V.
* The tail of the PMOS pair keeps 0.6 V at vin = 2.5 V and VDD = 4.5 V.
* The bias chain has no zero-current state to latch into.
* With an ideal OTA the current path is flat to about 30 MHz, so the
  bandwidth row rests on the follower loop alone.
* The area is about 25,000 um2 of the 40,000 um2 allowed, with the unary DAC.
* The untrimmed offset at tt is about +0.7 uA and the worst of 40 samples
  about 1.2 uA, both inside the trim range of plus and minus 1.52 uA.
* The calibration hides neither spec fault. M13 at 1/3 leaves 4.2 % of full
  scale even with unlimited trim, and a dropped I5 leaves 3.5 uA.

Second review
=============

A second reading of the plan and the specification raised three cases against
the modulator and the zero-input behaviour. All three hold for the plan. None
of the parts they touch is built yet, so each rule is written into the
modulator's requirements (Modulator requirements, section Rules from the
second review) and the case stays open under ``open:cell:dsm1``.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The loop flip-flop of the modulator was planned as a simulation model.
     - The flip-flop holds the comparator's decision for one period and
       switches the 20 uA feedback source, so it sits inside the loop. As a
       model it is not in the layout, so DRC, LVS and the mean-code bench
       can all pass while a placed dsm1 has an open loop. Its delay, its
       drive into the current switch and its supply load are never extracted.
     - high
     - The loop flip-flop is drawn at transistor level inside dsm1 and goes
       through layout, LVS and extraction. Only the decimator and the trim
       register stay digital models.
     - ``open:cell:dsm1``
   * - A mismatch between the I4 source and its sink reads as flow at zero
       input.
     - At vin = 0 M7 is off, but M14 still carries the excess of the source
       over the sink. On the extracted quadratic cell alone at tt, with a
       fixed 5 uA taken as I5, an excess of 0.3 uA gave +0.83 uA at the
       output (about 11 codes of 256 at 20 uA full scale, before trim),
       0.1 uA gave -0.30 uA and 1 uA gave +2.43 uA, and with no excess the
       block sourced 4.98 uA (``signoff sim signoff/sqrt_extractor.toml
       zero_input --corner tt`` with the cell-only deck that the
       ``zero_input`` bench on ``sqrt_core`` has since replaced). Every
       locked row starts at vin = 0.1 V, where the trim absorbs most of this,
       and the modulator bench was planned at typical only.
     - high
     - The modulator must force its output to code 0 while the current in
       M6 is below about 0.5 uA (25 mV at the input), and its zero-input
       cases run on trimmed mismatch samples as well as at typical.
     - ``open:cell:dsm1``; the current sense it needs (port ISENSE, one M6
       unit in ``sqrt_core``) is built
   * - Nothing pulls the integrator plate down at zero input, and recovery
       was planned at the typical corner only.
     - The feedback source can only add charge, so while the extractor
       sources up to 5 uA (4.98 uA from the zero-input bench above) the plate
       rises to about VDD. When vin returns to 0.1 V, the ideal 3.16 uA must
       bring it back to 3.0 V within 256 cycles, a swing of 2.0 V at 5.0 V
       but 2.5 V at 5.5 V. Scaled by the swing alone, a capacitor that
       recovers in 230 cycles at tt needs about 288 at ss_5v5 (230 x 2.5 V /
       2.0 V, a hand estimate), and more with high capacitors.
     - medium
     - The plate is clamped inside the IOUT compliance, the capacitor is
       sized for recovery at ss_5v5, and the recovery case runs at ss_5v5 as
       well as at tt.
     - ``open:cell:dsm1``

Checks that let faults through
==============================

A reading of the measurement code and its tests, a re-simulation of the
extracted cells with separate decks, and eight faults planted at random found
the cases below. The design figures reproduced. The cases are in the checks
around the design, and two planted faults passed CI.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Full scale was not held to a figure of its own.
     - Doubling the full scale in the ``core`` or ``sqcore`` bench passed
       every test, because the tests built their cases from the same
       constant. Nothing held the supply figure to the branches either.
     - medium
     - Both benches take full scale from the sizing code, and the tests hold
       it and each figure against 15.81 uA written by hand. The supply of
       the schematic at tt (167.48 uA, from the ``sqcore`` bench in
       ``tests/test_sqcore_bench.py``) is held to the hand sum of the
       branches, 5 + 59 + 59 + 14.75 + 5 + 20 + 5 = 167.75 uA, within 1 %.
     - ``tests/test_core_bench.py`` and ``tests/test_sqcore_bench.py``
   * - A short signal cascode passed CI.
     - With the cascodes of M7 and M13 at L = 2 um the core's error moved
       from 0.49 to 0.51 % and its supply by about 3 uA, inside every row,
       although such a cascode draws body current at 5.5 V. These figures
       are from the probe that found the case, not reproduced here. Under
       the fault ``short_cascode`` the supply reads 167.62 to 170.97 uA over
       the corners (``signoff run signoff/sqrt_extractor.toml``).
     - high
     - The sizing code refuses a pfet cascode shorter than 4 um with more
       than 3 V across it, and ``core_supply`` is a binding row at the hand
       sum plus 1 % (169.4 uA).
     - The faults ``short_cascode``, caught by ``core_supply`` at 170.97 uA
       at ss_5v5, and ``short_cascode_rule``, caught by the sizing tests
       (``signoff run signoff/sqrt_extractor.toml``)
   * - The zero-input study ran on the quadratic cell alone.
     - The deck subtracted a fixed 5 uA as I5, so its figures were mostly
       that constant, and it ran at tt only.
     - medium
     - The ``zero_input`` bench runs the extracted ``sqrt_core`` with its own
       MP5 at the five corners and in 40 samples: -0.89 to -0.06 uA at
       i_in = 0 over the corners and -3.17 to +0.94 uA over the samples
       (``signoff run signoff/sqrt_extractor.toml``, dense layout with the
       sense unit). The rule for the
       modulator is in Modulator requirements, section Output at zero input.
     - The stretch rows ``zero_input_0``, ``zero_input_200n`` and their
       ``_mc`` rows, and ``tests/test_zero_input_bench.py``, which holds the
       bench at tt to iout taken from the device currents
   * - The output at zero input moves with VDD.
     - At tt the output at i_in = 0 goes from -0.90 uA at 4.5 V to -0.08 uA
       at 5.5 V. The body current of MNP's cascode, whose drain sits one PMOS
       diode below VDD, reaches 0.020 uA at 5.5 V and is copied four times
       into M14 (``ngspice -b zero_input_vdd.sp`` in ``characterisation/``).
     - medium
     - None yet. The modulator reads ISENSE, which does not see this, and
       the bias block is to lower the voltage across MNP's cascode.
     - The deck's test in ``tests/test_zero_input_bench.py``, and
       ``open:cell:bias``
   * - The row check of the layout primitives depended on the grid.
     - Units were grouped into rows by rounding the y of their centres to
       0.01 um, so at a row centre of 3.825 um a unit moved up by 1 nm formed
       a row of its own, while one moved down by 9 nm did not (a probe on the
       built ``mirror_n14``, not kept).
     - low
     - A row holds the units within 0.01 um above its lowest one.
     - ``tests/test_units.py``, at four row positions on each side of the
       limit
   * - Centroid limits had no case in y.
     - The mirror and pair tests moved units only in x, the MIM array's
       centroid distance was tested in x only, and no test drew a resistor
       strip of a wrong width.
     - low
     - Cases just inside and just past each centroid limit in y, and strips
       1 nm too wide or too narrow. A unit of a mirror or pair moved in y
       also leaves its row, which the row check reports as well.
     - ``tests/test_mirror.py``, ``tests/test_pair.py``,
       ``tests/test_mimcap.py`` and ``tests/test_resistor.py``
   * - Figures in this review named no run.
     - Figures such as 3.1 %, 85 % and 30 MHz came from the plan, and one
       case cited a study that is not kept.
     - low
     - Every figure names the command or deck that made it, or says that it
       is from the plan and not reproduced here.
     - This document
   * - A ring tied to its rail only through the substrate passed CI.
     - With the via stack that joins VSS to the outer ring of ``sqrt_core``
       removed, LVS still matched, because every substrate ring is one node
       through the substrate.
     - medium
     - The ring check follows each closed ring's metal through contacts and
       vias, never through tap or wells. A rail ring must reach a port label
       of its own net and a body tie must reach its device's strip.
     - The fault ``ring_untied``, caught by ``make check-layout``, and
       ``tests/test_guard_check.py``
   * - Nothing tested the layout-check driver.
     - An empty build that returned 0, an unreadable manifest let through
       and a driver that always returned 0 each passed every test. A built
       GDS without a manifest was skipped.
     - medium
     - Every bad input exits non-zero with its reason: no built cells, a
       missing or garbled manifest, a check that does not exist, and one
       failing cell among passing ones.
     - ``tests/test_check.py``

Area
====

The first layout of ``sqrt_core`` showed that the library drew too loosely for
the extractor's area row. The plan was revised with a budget for every block
(the architecture, section Area).

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The library drew at about 12 % gate.
     - ``sqrt_core`` took 22,173 um2 of the extractor's 40,000 um2
       (``signoff run signoff/sqrt_extractor.toml`` on the first layout), with
       single-row arrays, a cascode over every unit, metal 3 channels between
       the rows, a side channel of eleven verticals and a ring around every
       array. The breakdown into channels and rings and the projection of the
       whole extractor to 53,000 to 72,000 um2 are from the plan, not
       reproduced here.
     - high
     - Two-dimensional common-centroid arrays with abutting units, one
       multi-finger cascode for each output, nets over the arrays on metal 2
       to metal 4, the two pfet mirrors in one n-well and ring, and tap bars
       across tall rings for the latch-up rules. ``sqrt_core`` now takes
       9,893 um2 against its budget of 14,000 um2, with every row of the
       block still met at the corners and in 40 samples.
     - The stretch row ``core_area`` and a goal of at most 14,000 um2 on
       ``sqrt_core.area_um2``, then the locked ``area`` row on the whole
       extractor
   * - The 40-sample worst of the core's transfer error moved with the
       redraw.
     - ``core_transfer_error_mc`` went from 0.67 % to 0.80 %. Over 300
       samples both layouts give a mean of 0.45 % and a sigma of 0.10 %
       (``signoff sim signoff/sqrt_extractor.toml sqcore --samples 300``), so
       the change is a new draw for a changed netlist (see the finding on
       mismatch draws and netlist order above), and the
       worst of 40 can sit within 0.2 % of its limit.
     - low
     - None needed for the row, which holds. The margin is written in the
       core's document (Current path around the quadratic cell, section
       Coupling).
     - ``core_transfer_error_mc``

The extractor whole
===================

Three findings of the plan's second review (the architecture, sections Area,
Signal path and Modulator) are now covered by rows on the extracted
``sqrt_extractor``. Their failing cases are from the plan, not reproduced
here, except where a run is named.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The library's drawing would not fit the extractor into its area.
     - Drawn like the first ``sqrt_core``, the extractor came to 53,000 to
       72,000 um2 against 40,000 um2.
     - high
     - A budget for every block and the dense drawing (section Area above).
       The extractor without its DACs takes 23,720 um2, with ``sqrt_core``
       at 9,893 um2, the follower at 3,382 um2 and the bias block at
       3,375 um2 (``signoff run signoff/sqrt_extractor.toml``).
     - The locked row ``area``, and the stretch rows ``core_area`` and
       ``follower_area``
   * - iout moves with the voltage at IOUT.
     - On the extracted core, 1.4 to 1.8 % of full scale at 20 uA and 3.0 to
       3.9 % at 50 uA between 2.5 V and 3.5 V, since M16 is not cascoded. A
       plate that rides on IOUT would carry this into the modulator's code.
     - high
     - The modulator holds IOUT at 3.0 V with an integrator. The whole
       extractor changes by 2.9 to 3.6 % over the same swing (``signoff run
       signoff/sqrt_extractor.toml``, bench ``compliance``).
     - The stretch row ``output_compliance``, and the modulator's bench of
       IOUT's excursion under ``open:cell:dsm1``
   * - No pin carried the current in M6 for the modulator's code-0 rule.
     - The rule needs M6's current, and a 1:1 copy would add 58.8 uA at
       ff_5v5 full scale and break the supply row.
     - medium
     - Port ISENSE, one M6 unit in place of a dummy at the end of the signal
       mirror's middle row (i_in/12). With it the extractor draws 171 to
       207 uA (``signoff run signoff/sqrt_extractor.toml``, bench
       ``supply``), and the core's own hand sum grows by 4.92 uA.
     - The locked row ``supply_current``, ``core_supply``, and the
       modulator's zero-input cases under ``open:cell:dsm1``

The trims
=========

Findings 13, 16 and 18 of the plan's second review concern the offset DAC.
Their failing cases are from the plan, not reproduced here. The last six rows
were found while the trims were designed, each with the run named.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A pfet offset unit cannot reach 0.5 %.
     - A 100 um2 pfet unit reached 0.63 % at VSG 1.43 V, and the 0.43 % unit
       needs VSG 1.9 V, which a pfet source into IOUT at 3.0 V cannot have
       from 4.5 V with a cascode and a switch.
     - high
     - NMOS units of 5 x 0.5/19 that sink from IOUT, sized by a 400-unit run
       to 0.39 to 0.43 % (Offset DAC unit sizing), and I5 carries a fixed
       15.5 LSB.
     - ``offset_trim_step_mc`` and ``offset_trim_range_mc``; the unit's run
       in ``characterisation/dac_unit.toml`` and its test
   * - One NAND2 or NOR2 a unit cannot decode rows and columns.
     - Unit (1,0) must be off at code 5 and on at code 12, while its column
       line is on at both.
     - medium
     - Three nfet switches in each unit's current path: its row full, in
       parallel with the row above full in series with its column line
       (Trims, section Offset DAC).
     - The decoder's bench ``decoder`` (row ``decoder_truth``, all 32 codes at
       five corners), a test of the decoder and switches at all 32 codes, and
       the trim bench at every code on the extracted extractor (our row
       ``offset_least_step``, at least 0.09 uA, 0.0973 uA at worst over the
       corners)
   * - The offset DAC needed 71 to 80 % packing in 7,000 um2.
     - 31 units of 4 x 0.5/19 with dummies take about 4,500 um2 as the
       generator draws them, before decoder, cascodes and wiring.
     - medium
     - Budget 9,000 um2, total 36,000 um2. The chosen unit is 5 x 0.5/19 and
       the DAC's diode of 17 units shares the array. With short dummies the
       DAC is 7,758 um2 and its decoder 620 um2 in sign-off, and the
       extractor with all four trims' cells is 39,557 um2 (Trims, section
       Floorplan).
     - The blocks' printed areas and the locked ``area`` row
   * - The bias block's input mirror is too coarse for the LSB.
     - Its eight units of 4/3 at 1.25 uA run near weak inversion. Their mean
       alone moves by about 0.7 % (one sigma, from the kit's 8.2 mV.um over
       12 um2 at a gm/ID near 8, an estimate), against a sigma of at most
       0.4 % that the 3 % window leaves the chain over 40 samples.
     - high
     - IREF flows into a reference diode of its own in ``lsb_ref``, and the
       bias block takes a 10 uA copy. The chain's run gives a sigma of
       0.307 % (``python3 characterisation/lsb_chain.py``).
     - ``offset_trim_step_mc``, ``offset_trim_range_mc``, and the chain's
       table with its test
   * - A series stack is not a long device in the kit's models.
     - A reference diode of 20 single 0.5/19 nfets and one pair against
       5-device units gave units 10 % under IREF / 102.5 at tt and moved by
       3 % over the corners (a study deck, not kept).
     - high
     - Every ratio of the chain is a count of equal elements, and the DAC's
       diode is 17 DAC units in the DAC's array.
     - ``lsb_chain_error`` at the corners, and the chain's table
   * - Every solution of the extractor under the kit's start-up begins with
       gmin stepping.
     - With ``ngbehavior=hsa`` a DC sweep of the 32 codes took 32 s against
       7.6 s without it, and the log holds an error line for each rejected
       Newton step whose res_xhigh_po body expression overflowed, which the
       bench's error scan took as a failed run.
     - low
     - The trim bench skips the gain codes in mismatch samples, and passes
       that one message when it names the resistor's body source. Node A
       must still follow vin at every code.
     - ``tests/test_trim_bench.py`` (the message alone, the message on
       another source, and with another error)
   * - A DC sweep of the code source steps into false points on the
       extracted extractor.
     - In mismatch sample 25 the sweep gave node A at 7.07 V at every code
       in one solver setting, and iout at -53 uA with node A on vin at
       codes 20 to 26 in another, so the step read 64 uA
       (``signoff sim signoff/sqrt_extractor.toml trim``).
     - high
     - Every code gets an operating point of its own, kept only with node A
       within 0.1 V of vin and iout within 40 uA, and missing points are run
       again with the next setting. Sample 25 still has no trustworthy
       solution and stays open (Trims, section Results).
     - ``tests/test_trim_bench.py`` (each bound just past its limit, a point
       without a working solution, a point taken from the next setting), and
       ``offset_trim_step_mc`` in the pending list
   * - A point's line in the ngspice log can be cut by a warning.
     - At tt and -40 C the line of code 22 ended in ``1.72928E`` and the run
       stopped, and at 125 C a cut line sent a point to the follower's second
       solver setting, whose solution gave a step of 0.114 uA against 0.098
       (``signoff sim signoff/sqrt_extractor.toml trim --corner tt --at
       temp=T --samples 0``).
     - high
     - The points of ``trim`` and of the extractor's benches ``dc``,
       ``supply`` and ``compliance`` go to a table of their own through
       ngspice's ``echo ... >>``. The same run at 125 C then gives 0.0981 uA
       with every point from the first setting.
     - ``tests/test_trim_bench.py`` (a run that wrote no table), and the
       crossings of ``trim`` (Crossings, section Trims)
   * - Magic draws two different devices into one cell when their
       parameter values hash alike.
     - In ``sqrt_extractor`` the follower's nfet dummies (4/8) and the
       offset DAC's cascode (4/4, gate contacts below only) both became
       ``..._DR97WA``, which failed drc at both places while each block
       passed alone.
     - high
     - ``liroot.layout.magic`` names a device's cell by a 64-bit hash of its
       parameters' keys and values.
     - ``tests/test_magic.py`` (the same pair of devices gets two cells, and
       a repeated device shares one), and drc of the extractor
   * - Trims gave the IREF pin as about 2.9 V.
     - It sits at 3.61 to 3.76 V, so a generator sized for 2.9 V can leave
       saturation at 4.5 V.
     - medium
     - Both Ports tables give the pin's voltage.
     - ``cal``'s final sweeps, 38324e6

Operating points
================

Findings 19 and 23 of the plan's third review concern how the extractor's
benches solve their points. The other rows were found while the way of
solving was built (Operating points of the extractor), each with the run
named.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Codes were to change with ``alterparam`` and ``reset``, which read
       and expand the input again.
     - 47 code changes a sample cost 47 expansions of about 3 s, about
       2 CPU-minutes a sample (from the plan, not reproduced here).
     - high
     - Every bench of the extractor sets its codes with ``alter`` on two
       code sources inside one process, and no deck calls ``reset``.
     - ``tests/test_trim_bench.py`` (the deck alters both code sources at
       every point), the benches' CPU times (Operating points of the
       extractor), and ``open:calibration`` for the cal bench
   * - Node A on vin cannot tell a wrong point, since the offset code does
       not move node A.
     - In tt sample 25 the old bench's points had node A on vin and iout up
       to 0.24 uA off, so ``offset_trim_step_mc`` read 0.355 uA (main at
       7e85446, ``signoff run signoff/sqrt_extractor.toml``).
     - high
     - A point counts only as a plain Newton solution from a start that was
       itself re-solved by plain Newton to the same iout within 1 nA. A
       start whose op lands on a false solution is replaced by a power-up
       transient, and a point that no start solves stops the bench.
     - ``tests/test_points.py`` (a false start, a re-solve 1.5 nA off, a
       point that does not converge, a garbled and a missing point), the
       power-up transient of sample 25 (``characterisation/trim_transient.py``
       and its test), and ``offset_trim_step_mc`` in 40 samples
   * - Every point of the extractor's benches was solved from ngspice's
       initial guess.
     - One ``op`` of the extracted extractor took 512 Newton iterations with
       gmin stepping, and a DC sweep did the same at every point, even at
       points where the swept source changed nothing. Two cascoded nfet
       diodes (3/16 under 4/4) fed 4.9 uA together need gmin stepping on
       their own, and one fed 4.9 uA converges in 8 iterations.
     - high
     - The benches start from the block's own solution, written as
       ``.nodeset``, and each later point converges by plain Newton in 8 to
       83 iterations. No node of the block lacks a DC path, so nothing in
       the design changed.
     - The iteration table (Operating points of the extractor) and
       ``tests/test_points.py``
   * - With ngspice's reltol of 1e-3 a point reached from a start at another
       input or gain code can stop a few nA short.
     - At tt the step into offset code 16, reached from a start at 2.0 V,
       read 99.18 nA and the next one 96.95 nA against 98.06 nA for every
       other step, and gain code 6 at 2.0 V reads 8.73 nA above the same
       point solved from a start of its own.
     - medium
     - The offset codes start at their own input, 1 V, and every step at tt
       is then 98.05 to 98.08 nA. A reltol of 3e-4 or 1e-4 tightens the
       points, but the start of tt sample 21 then needs 938 iterations to be
       solved again, so the gain points keep the miss, which is listed.
     - ``offset_least_step`` and ``offset_least_step_mc`` (at least
       0.09 uA), the power-up transient of sample 25, and
       ``tests/test_trim_bench.py::test_a_point_agrees_with_its_own_start``
       under ``open:miss:point_precision``
   * - A stale nodeset on the gain DAC's switches stops Newton at another
       gain code.
     - From a start at gain code 8, every op at gain code 0 or 15 went to
       gmin stepping (745, 483, 742 and 407 iterations), while offset codes
       converged in 25 to 36.
     - medium
     - Nodes that the gain codes 0 and 15 move by more than 0.5 V are left
       out of the nodesets. Leaving out the decoder's nodes as well keeps
       even the start from converging again, so offset codes keep them.
     - ``tests/test_points.py`` (the extremes and the nodes left out), and
       ``trim`` at the five corners with every point from the shared start

The simulation budget
=====================

Finding 20 of the plan's third review concerns how long CI takes. The budget
and its measured shares are in Benches and the simulation budget.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The budget was set by CPU-minutes per part, not by processes and
       points.
     - At 3.2 s for a fresh point, the 40 samples of ``dc``, ``trim`` and
       ``cal`` alone would need about 250 CPU-minutes. On main at 7e85446
       ``.ci/run`` on 2 cores had not finished after 82 minutes (from the
       issue's run, not reproduced here).
     - high
     - Every point after a bench's start is solved by plain Newton from the
       block's own solution (Operating points of the extractor), about
       0.2 s a point and 2.5 s a process. The budget is a table of
       processes and points per bench, and every bench's log ends with its
       ngspice processes, points and CPU seconds, which the table sums.
     - CI on 2 cores at 5fb3f6c, 1,108 s (Benches and the simulation
       budget, section CI times), and ``tests/test_ngspice.py`` for the log line

The calibration
===============

Finding 19 of the plan's third review concerns how the calibration changes
its codes, and finding 3 of the first review how it behaves past the ends of
its DACs. The faults ``no_i5`` and ``m13_one_third_transfer`` plant the two
cases of finding 3. Their figures are from the faults stage of ``make
test`` at the tree committed as 1959ce4: signoff plants each patch in a
copy, builds it (``make schematics``, which lays out again), extracts it and
runs ``cal`` at the five corners for the row that the fault must fail. The
cost row is from the experiments and the run named in it.

.. list-table::
   :header-rows: 1
   :widths: 16 32 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The calibration changed codes with ``alterparam`` and ``reset``,
       which read and expand the input again.
     - 47 code changes a sample would cost 47 expansions of about 3 s (from
       the plan, not reproduced here).
     - high
     - The calibration runs two ngspice processes a sample, the start and
       one open process in pipe mode that takes its three batches of
       points as Python chooses them, every code set by ``alter``.
     - ``tests/test_cal_bench.py`` (two processes a calibration, no
       ``reset`` or ``alterparam`` in its decks or its commands), and the
       ``cal`` line of Benches and the simulation budget
   * - I5 dropped: the plan put the needed offset code at 66.5.
     - Not reproduced in this design. I5 is 15.5 LSBs and the offset DAC
       spans 31, so without I5 the calibration asks for about 2 LSBs below
       code 0 and holds the code at 0. The residual offset then reads
       0.251 uA at ss_5v5 and 0.203 uA at ss_4v5 against the row's 0.2 uA,
       and 0.042 to 0.131 uA at the other corners. The transfer error holds
       (0.64 to 1.28 %).
     - medium
     - The fault is caught by ``offset`` at the slow corners only, by
       0.051 uA and 0.003 uA. Nothing in the design is changed for it: the
       DAC's range is set by the offset rows, not by this fault.
     - the fault ``no_i5`` (``spec:offset``)
   * - M13 at 4 units against 12: the plan put the needed gain code at
       -12.5.
     - In this design the slopes predict gain codes 26.6 to 34.4, past
       the other end, so the code is held at 15. The transfer error
       reads 20.1 % (ff_4v5) to 28.0 % (ss_4v5) against 2.5 %, and the
       offset 0.253 to 0.392 uA.
     - high
     - Codes past an end are held there and printed, and the figures judge
       them, so the fault fails its row and never crashes the bench.
     - the fault ``m13_one_third_transfer`` (``spec:transfer_error``), and
       the limits of each DAC in ``tests/test_calibrate.py``
   * - A point of the extracted extractor cost about 0.34 s of CPU, where
       its Newton iterations take a few milliseconds each.
     - A calibration of tt sample 4 took 86.0 s of ngspice CPU for 134
       points and two processes (this tree before the fix, one core, the
       machine otherwise idle).
     - medium
     - ``perf`` put most of an op in ngspice's clearing of the nodesets'
       rows, which searches the matrix for every node once per nodeset and
       iteration, and each op ran slower for every plot the process kept.
       The starts leave out the nodes that Newton finds by itself (237 of
       363) and each point destroys its plot. The same calibration took
       32.2 s beside one other run, with the same iterations at every
       point and the same codes and figures. The smaller set is weaker in
       one place: offset code 1 of ``trim`` sample 28 no longer converges
       from the shared start and is solved from a start of its own.
     - ``tests/test_points.py`` (the nodes left out, and a netlist without
       its subckt failing), Operating points of the extractor (section
       Iterations and time), and the ``cal`` rows of Benches and the
       simulation budget
