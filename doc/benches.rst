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
A process spends about 2.5 s reading and expanding the netlist under
signoff's start-up file, and the start of a bench, a fresh op with gmin
stepping, about 3.2 s. Every later point is solved by plain Newton from the
block's own solution, about 14 iterations and 0.19 s. So the budget is counted
in processes and points, and every row keeps its corners, its samples and
its inputs.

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
share one cache. The figures below are from ``make test`` on cores 2 to 7
with nothing else running, on the tree committed as 5fb3f6c. The same
``make test`` at 5fb3f6c beside a ``ci-on-two-cores`` run on cores 0 and 1
read 2,170 s of ngspice CPU against 1,463 s, about 48 % more.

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
     - 0.7 s
   * - ``sqcore``
     - sqrt_core
     - 5 corners, 40 samples
     - 45
     - 
     - 9.3 s, 79.8 s
   * - ``zero_input``
     - sqrt_core
     - 5 corners, 40 samples
     - 45
     - 
     - 1.8 s, 13.1 s
   * - ``startup``
     - bias
     - 5 corners
     - 5
     - 
     - 4.4 s
   * - ``biased_core``
     - bias
     - 5 corners
     - 5
     - 
     - 26.5 s
   * - ``decoder``
     - tos_decoder
     - 5 corners
     - 5
     - 
     - 1.8 s
   * - ``tran_inv`` to ``tran_dff``
     - six logic cells
     - 5 corners each
     - 30
     - 
     - 11.5 s
   * - ``stability``
     - sqrt_extractor
     - 5 corners
     - 5
     - 
     - 77.3 s
   * - ``ac``
     - sqrt_extractor
     - 5 corners
     - 5
     - 
     - 39.3 s
   * - ``supply``
     - sqrt_extractor
     - 5 corners
     - 10
     - 130
     - 43.4 s
   * - ``compliance``
     - sqrt_extractor
     - 5 corners
     - 10
     - 25
     - 23.4 s
   * - ``dc``
     - sqrt_extractor
     - 5 corners
     - 10
     - 130
     - 57.1 s
   * - ``dc``
     - sqrt_extractor
     - 40 samples
     - 80
     - 1,040
     - 421.4 s
   * - ``trim``
     - sqrt_extractor
     - 5 corners, with the gain codes
     - 20
     - 330
     - 139.0 s
   * - ``trim``
     - sqrt_extractor
     - 40 samples, offset codes
     - 85
     - 1,355
     - 513.5 s
   * - all
     -
     - 395 runs
     - 365
     - 3,010
     - 1,463 s, and 60 s in Python

A sample of ``trim`` runs two processes, a start and 33 points (the start
again and 32 offset codes). Three samples needed more, so the 40 samples ran
85 processes: in sample 25 the op of the start lands on the false solution
and a power-up transient stands in, in sample 22 the start's re-solve misses
and a power-up start follows, and in sample 16 some points fail from the
first start and are solved from a second. At a corner, ``trim`` also runs the gain codes and
the upper end of the offset range, four processes and 66 points. ``stability``
and ``ac`` keep a fresh op before their small-signal sweeps, since a start of
their own would add a process and save nothing, and ``stability`` tries the
follower's solver settings in turn, so it is the dearest run a corner
(22.5 s at most).

The budget on 2 cores
=====================

The parts below follow the architecture's budget (Operating points and the
simulation budget). The wall times are from ``ci-on-two-cores`` at 5fb3f6c,
the CPU times from the run named above. Signoff runs the benches on both
cores, so a part's CPU time counts half against the wall time.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Part
     - Processes and points
     - Measured
     - Budget
   * - Python environment and ``make setup``
     -
     - 8 s
     -
   * - unit tests, with the power-up transient cross-check
     - 980 tests, one core
     - 107 s
     - 5 minutes on 2 cores
   * - layouts and their checks (``make check-layout``, which builds them)
     - 27 cells, 27 Magic runs
     - 50 s
     - part of the next row
   * - DRC, LVS and extraction in signoff
     - 27 cells
     - DRC 32 s, LVS 131 s, extraction 131 s, beside the benches
     - 15 minutes on 2 cores, with the row above
   * - extractor benches at the five corners (``ac``, ``stability``,
       ``supply``, ``compliance``, ``dc``, ``trim``)
     - 60 processes, 615 points
     - 6.3 CPU-minutes
     - 8 CPU-minutes with ``cal``
   * - 40 samples of ``dc``, ``trim``, ``sqcore`` and ``zero_input``
     - 245 processes, 2,395 points
     - 17.1 CPU-minutes
     - 20 CPU-minutes with ``cal``
   * - the cells' own benches at the five corners (``core``, ``sqcore``,
       ``zero_input``, ``startup``, ``biased_core``, ``decoder``, the logic)
     - 60 processes
     - 0.9 CPU-minutes
     - not in the architecture's table
   * - all benches, wall time of signoff's spec stage
     - 365 processes, 3,010 points, 25.4 CPU-minutes
     - 793 s
     -
   * - faults, with their rebuilds
     - 5 layout builds in copies, 2 rows simulated again, one LVS, one
       pytest
     - 149 s
     - 10 CPU-minutes
   * - calibration, not built (``open:calibration``)
     - 45 runs of one or two processes, about 140 points each (forecast)
     - not measured
     - in the rows above
   * - modulator, not built (``open:cell:dsm1``)
     -
     - not measured
     - 12 CPU-minutes
   * - total
     -
     - 1,108 s (18.5 minutes)
     - 45 minutes on 2 cores

The forecast for ``cal`` is from the costs above. A run of about 140 points
and two processes costs about 35 s, so 45 runs are about 26 CPU-minutes, or
13 minutes of wall time on 2 cores, and the modulator's 12 CPU-minutes are
6 more. Added to the CI time of 5fb3f6c that is about 37 minutes. The
samples' row would then stand at about 40 CPU-minutes against its 20, so
``cal`` is to take the sample rows of ``dc`` in its own processes, which
saves 7 CPU-minutes, and its points are the lever that the next budget must
look at first.

The unit tests
==============

The unit tests run on one core, 124 s in all with ``--durations`` at 5fb3f6c
on a quiet core. The tests that check a parser or a rule read committed cases
under ``tests/cases``, and the slow ones are one run each of a kind of deck
or layout:

.. list-table::
   :header-rows: 1

   * - Test
     - What it runs
     - Time
   * - ``test_trim_bench.py::test_step_and_range_against_the_unit_current``
     - the ``trim`` bench on the schematic at tt, offset and gain codes
     - 28.3 s
   * - ``test_trim_transient.py::test_transient_agrees_with_the_operating_points``
     - the power-up transient of sample 25 against the bench's points, the
       second simulation of the offset steps
     - 18.0 s
   * - ``test_gain_dac.py::test_built_cell_passes_its_checks``
     - Magic builds the gain DAC and its checks read the GDS
     - 11.4 s
   * - ``test_extractor_benches.py::test_output_against_the_square_law``
     - the ``dc`` deck on the schematic at tt
     - 6.5 s
   * - ``test_trim_bench.py::test_a_point_agrees_with_its_own_start``
     - one gain point solved from two starts (a listed miss)
     - 6.1 s
   * - ``test_extractor_benches.py::test_supply_against_the_branches``
     - the ``supply`` deck on the schematic at tt
     - 5.7 s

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

Every run is the two-core CI script (``ci-on-two-cores``): a clean clone of
main, an empty HOME, and ``.ci/run`` pinned to cores 0 and 1, or 0 to 7. The
2-core run of 5fb3f6c shared the machine with ``make test`` on the other six
cores for its first 11 minutes, which makes its time an upper figure, and the
8-core run shared it with other runs on up to three cores for part of its
time. Signoff prints a time for DRC, LVS and extraction, but runs them beside
the benches, so the time of its whole stage is about that of the spec and the
faults.
