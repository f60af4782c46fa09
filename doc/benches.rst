=================================
Benches and the simulation budget
=================================

CI runs ``make test`` once: the set-up of the pinned Python packages, the unit
tests, the layout checks, and ``signoff run``, which builds nothing of its own
but runs DRC, LVS and extraction on every cell, every bench at the five
corners and in 40 mismatch samples where a row asks for them, and the planted
faults with their rebuilds. The specification gives CI 60 minutes on 2 cores
and we hold it to 45, so that a slower machine still lands.

Nearly all the time of the benches goes to ngspice on the extracted
extractor, and it comes from two costs (Operating points of the extractor).
A process spends about 1.8 s reading and expanding the netlist under
signoff's start-up file, and the start of a bench is a fresh op with gmin
stepping. Every later point is solved by plain Newton from the block's own
solution, about 0.2 s on a quiet core, most of it in ngspice's handling of
the start's nodesets rather than in Newton's iterations. So the budget is
counted in processes and points, and every row keeps its corners, its
samples and its inputs.

How a bench's time is read
==========================

Every bench's log (``command.log`` in signoff's folder for that bench and
corner or sample) ends with a line such as::

    trim: 2 ngspice runs, 33 operating points, 12.1 s CPU in ngspice, 0.3 s in Python

The CPU time is user and system time of the ngspice processes that the bench
ran, one thread each, and the points are those the points solver handed to
ngspice, the start solved again included. Benches that solve no points
through the solver (``ac``, ``stability``, ``sqcore`` and the cells' own
benches) print the runs and the CPU time only. The tables below sum these
lines over every folder of one sign-off.

CPU time on this machine moves with the load on the other cores, which
share one cache. The figures below are from the ``ci-on-two-cores`` run of
the tree committed as 1959ce4 on cores 0 and 1, with nothing else running but a copy of its
bench logs every 20 s from core 7, taken before the script removed its
clone. At 5fb3f6c a ``make test`` beside a
``ci-on-two-cores`` run read 2,170 s of ngspice CPU against 1,463 s alone,
about 48 % more, and ``make test`` at 1959ce4 on all eight cores read
2,724 s against the 2,532 s below.

The benches
===========

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 14 12 12

   * - Bench
     - Cell
     - Runs
     - ngspice processes
     - Points
     - ngspice CPU
   * - ``core``
     - quadratic_cell
     - 5 corners
     - 5
     -
     - 1.3 s
   * - ``sqcore``
     - sqrt_core
     - 5 corners, 40 samples
     - 45
     -
     - 12.3 s, 105.9 s
   * - ``zero_input``
     - sqrt_core
     - 5 corners, 40 samples
     - 45
     -
     - 2.1 s, 17.2 s
   * - ``startup``
     - bias
     - 5 corners
     - 5
     -
     - 6.7 s
   * - ``biased_core``
     - bias
     - 5 corners
     - 5
     -
     - 38.5 s
   * - ``decoder``
     - tos_decoder
     - 5 corners
     - 5
     -
     - 2.1 s
   * - ``tran_inv`` to ``tran_dff``
     - six logic cells
     - 5 corners each
     - 30
     -
     - 13.0 s
   * - ``stability``
     - sqrt_extractor
     - 5 corners
     - 5
     -
     - 61.0 s
   * - ``ac``
     - sqrt_extractor
     - 5 corners
     - 5
     -
     - 32.6 s
   * - ``supply``
     - sqrt_extractor
     - 5 corners
     - 10
     - 130
     - 40.8 s
   * - ``compliance``
     - sqrt_extractor
     - 5 corners
     - 10
     - 25
     - 26.2 s
   * - ``dc``
     - sqrt_extractor
     - 5 corners
     - 10
     - 130
     - 47.7 s
   * - ``trim``
     - sqrt_extractor
     - 5 corners, with the gain codes
     - 20
     - 330
     - 150.7 s
   * - ``trim``
     - sqrt_extractor
     - 40 samples, offset codes
     - 87
     - 1,357
     - 510.6 s
   * - ``cal``
     - sqrt_extractor
     - 5 corners
     - 10
     - 554
     - 185.2 s
   * - ``cal``
     - sqrt_extractor
     - 40 samples
     - 80
     - 4,409
     - 1,277.7 s
   * - all
     -
     - 255 runs
     - 377
     - 6,935
     - 2,531.6 s, and 65.7 s in Python

A sample of ``trim`` runs two processes, a start and 33 points (the start
again and 32 offset codes). Four samples needed more, so the 40 samples ran
87 processes: in sample 25 the op of the start lands on the false solution
and a power-up transient stands in, in sample 22 the start's re-solve misses
and a power-up start follows, and in samples 16 and 28 some points fail from
the first start and are solved from a second. Sample 28 is new at 1959ce4:
its offset code 1 took 582 iterations from the start with the smaller set of
nodesets (Operating points of the extractor). At a corner, ``trim`` also runs the gain codes and
the upper end of the offset range, four processes and 66 points. A run of
``cal`` is two processes and 110 or 111 points (Calibration, section Cost),
31 to 36 s here. ``dc`` no longer runs the samples: ``cal``'s final sweep
gives their transfer error, offset and ideal-trim error. ``stability`` and
``ac`` keep a fresh op before their small-signal sweeps, since a start of
their own would add a process and save nothing, and ``stability`` tries the
follower's solver settings in turn (13.2 s at most).

The budget on 2 cores
=====================

The parts below follow the architecture's budget (Operating points and the
simulation budget). The wall times and the CPU times are from the
``ci-on-two-cores`` run of 1959ce4 named above. Signoff runs the benches on
both cores, so a part's CPU time counts half against the wall time.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Part
     - Processes and points
     - Measured
     - Budget
   * - Python environment and ``make setup``
     -
     - 6 s
     -
   * - unit tests, with the power-up transient cross-checks
     - one core
     - 201 s
     - 5 minutes on 2 cores
   * - layouts and their checks (``make check-layout``, which builds them)
     - 27 cells, 27 Magic runs
     - 72 s
     - part of the next row
   * - DRC, LVS and extraction in signoff
     - 27 cells
     - DRC 46 s, LVS 138 s, extraction 138 s, beside the benches
     - 15 minutes on 2 cores, with the row above
   * - extractor benches at the five corners (``ac``, ``stability``,
       ``supply``, ``compliance``, ``dc``, ``trim``, ``cal``)
     - 70 processes, 1,169 points
     - 9.1 CPU-minutes, 3.1 of them ``cal``
     - 8 CPU-minutes
   * - 40 samples of ``trim``, ``cal``, ``sqcore`` and ``zero_input``
     - 247 processes, 5,766 points
     - 31.9 CPU-minutes, 21.3 of them ``cal``
     - 20 CPU-minutes
   * - the cells' own benches at the five corners (``core``, ``sqcore``,
       ``zero_input``, ``startup``, ``biased_core``, ``decoder``, the logic)
     - 60 processes
     - 1.3 CPU-minutes
     - not in the architecture's table
   * - all benches, wall time of signoff's spec stage
     - 377 processes, 6,935 points, 42.2 CPU-minutes
     - 1,363 s
     -
   * - faults, with their rebuilds
     - 7 builds in copies, 4 rows simulated again (``cal`` at the five
       corners for two of them), two layout checks, one LVS, one pytest
     - 393 s
     - 10 CPU-minutes
   * - modulator, not built (``open:cell:dsm1``)
     -
     - not measured
     - 12 CPU-minutes
   * - total
     -
     - 2,041 s (34.0 minutes)
     - 45 minutes on 2 cores

CI at 1959ce4 is inside its 45 minutes by 11 minutes, and the modulator's 12
CPU-minutes are about 6 more on 2 cores, which would leave about 5. Two rows
are over the architecture's shares: the corners by 1.1 CPU-minutes and the
samples by 11.9, nearly all of it ``cal``, whose 40 samples cost 32 s each.
The samples' ``trim`` solves the same 32 offset codes at vin = 1 V and gain
code 8 that ``cal`` solves in its first batch, in two processes of its own,
so reading the trim rows of each sample from ``cal``'s process would save
about 8.5 CPU-minutes (4 minutes of CI). That, and the three fresh ops of
each start (the start and gain codes 0 and 15), are the levers for the
modulator's issue.

The unit tests
==============

The unit tests run on one core, 235 s in all with ``--durations`` at 1959ce4
pinned to one core of an otherwise idle machine (201 s in the 2-core CI run,
where the two calibrations of the calibration tests run side by side). The
tests that check a parser or a rule read committed cases under
``tests/cases``, and the slow ones are one run each of a kind of deck or
layout:

.. list-table::
   :header-rows: 1

   * - Test
     - What it runs
     - Time
   * - ``test_cal_bench.py``, the set-up of its calibrated sample
     - two calibrations of mismatch sample 4 on the schematic, which the
       tests of the codes, the figures and the transient share
     - 69.1 s
   * - ``test_trim_bench.py::test_step_and_range_against_the_unit_current``
     - the ``trim`` bench on the schematic at tt, offset and gain codes
     - 35.8 s
   * - ``test_trim_transient.py::test_transient_agrees_with_the_operating_points``
     - the power-up transient of sample 25 against the bench's points, the
       second simulation of the offset steps
     - 28.8 s
   * - ``test_extractor_benches.py::test_output_against_the_square_law``
     - the ``dc`` deck on the schematic at tt
     - 9.0 s
   * - ``test_gain_dac.py::test_built_cell_passes_its_checks``
     - Magic builds the gain DAC and its checks read the GDS
     - 8.8 s
   * - ``test_extractor_benches.py::test_supply_against_the_branches``
     - the ``supply`` deck on the schematic at tt
     - 8.6 s
   * - ``test_trim_bench.py::test_a_point_agrees_with_its_own_start``
     - one gain point solved from two starts (a listed miss)
     - 8.1 s

CI times
========

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Wall time
     - Stages
   * - 7e85446
     - 2
     - not finished after 82 minutes (the issue's run, not reproduced here)
     - unit 560 s, DRC 134 s, LVS and PEX 637 s
   * - 7e85446
     - 8
     - about 30 minutes (the issue's run, not reproduced here)
     -
   * - 85ba07d
     - 2
     - 1,493 s
     - unit 147 s, check-layout 75 s, signoff 1,269 s (DRC 55 s, PEX 173 s,
       LVS 174 s, spec 986 s, faults 239 s)
   * - 85ba07d
     - 8
     - 675 s
     - unit 132 s, check-layout 69 s, signoff 472 s
   * - 5fb3f6c
     - 2
     - 1,108 s
     - unit 107 s, check-layout 50 s, signoff 943 s (DRC 32 s, PEX 131 s,
       LVS 131 s, spec 793 s, faults 149 s)
   * - 5fb3f6c
     - 8
     - 504 s
     - unit 128 s, check-layout 62 s, signoff 302 s (DRC 43 s, PEX 9 s,
       LVS 9 s, spec 207 s, faults 94 s)
   * - 99d8523
     - 2
     - 2,407 s
     - unit 249 s, check-layout 77 s, signoff 2,069 s (DRC 53 s, PEX 149 s,
       LVS 149 s, spec 1,561 s, faults 506 s); the calibration with its
       untrimmed sweep and 13 choice inputs
   * - 1959ce4
     - 2
     - 2,041 s
     - unit 201 s, check-layout 72 s, signoff 1,757 s (DRC 46 s, PEX 138 s,
       LVS 138 s, spec 1,363 s, faults 393 s)
   * - 9d6af21
     - 8
     - 808 s
     - unit 181 s, check-layout 75 s, signoff 542 s (DRC 40 s, PEX 11 s,
       LVS 11 s, spec 321 s, faults 220 s); the documents of 1959ce4

Every run is the two-core CI script (``ci-on-two-cores``): a clean clone of
main, an empty HOME, and ``.ci/run`` pinned to cores 0 and 1, or 0 to 7. The
2-core run of 5fb3f6c shared the machine with ``make test`` on the other six
cores for its first 11 minutes, which makes its time an upper figure, and the
8-core run shared it with other runs on up to three cores for part of its
time. The 2-core runs of 99d8523 and 1959ce4 and the 8-core run of 9d6af21
had the machine to themselves, apart from a copy of the bench logs every
20 s on core 7 during the run of 1959ce4.
Signoff prints a time for DRC, LVS and extraction, but runs them beside
the benches, so the time of its whole stage is about that of the spec and the
faults.
