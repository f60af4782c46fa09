=================================
Operating points of the extractor
=================================

The benches ``dc``, ``supply``, ``compliance`` and ``trim`` measure iout at
many DC operating points of the extracted extractor, one point for each input,
output voltage and pair of codes. They all solve their points the same way,
in ``liroot.bench.points``, and the calibration will use it too. A point is
only taken where ngspice reached it by plain Newton from a solution of the
block itself, because the block has a second DC solution that Newton can
land on (below).

Why every point ran gmin stepping
=================================

The old benches gave every point a fresh ``op``. From ngspice's initial guess
plain Newton does not converge on this block, so each point ran 100 Newton
iterations, then dynamic gmin stepping: 512 iterations and 3.3 s for one
``op`` at tt, offset code 16, gain code 8 and vin = 0.1 V. A DC sweep is no
cheaper. Under ``ngbehavior=hsa``, which signoff's start-up file sets,
ngspice-45 solves every point of a sweep with a fresh op, and without it a
point also cost as much as the first one here: an inverter of the kit's
devices took 7 iterations at every point of a sweep whose source changed
nothing, and a three-point sweep of the extractor ran gmin stepping three
times.

The initial guess is what fails, not the circuit. The smallest case we found
is a cascoded nfet diode of the sink mirror fed from a current source: two
pairs of 3/16 under 4/4 fed 4.9 uA together need gmin stepping, while one
pair fed 4.9 uA converges in 8 iterations and one pair fed 2.45 uA needs gmin
stepping again. The follower and ``sqrt_core``, each with ideal sources
around it, also need it, and the bias block, the gain DAC and the trims'
reference with the offset DAC do not.

No node of the block lacks a DC path, so the design did not change. In the
extracted netlist every net reaches at least two channel or resistor
terminals, and no net is reached only through devices that are always off.
``.option rshunt`` moves iout in proportion to the shunts' conductance,
38.4 nA at 1e10 Ohm, 3.85 nA at 1e11 Ohm and 0.385 nA at 1e12 Ohm, which is
the shunts' own current drawn through IOUT's path and not a floating node.
The nodes that move most under the shunt are the inner nodes of stacks whose
devices are both off, in the decoder's gates XC7 and XC11 (4.99 V against
0.03 V) and between the offset DAC's series switches, and they carry no
current into iout.

The second solution comes from R. The joints of its four strips sit at
-40, -79 and -119 V, where the kit's body expression of res_xhigh_po turns
the strips' resistance negative, so R drives node A to 7.07 V, above VDD, and
8 mA flows back into VDD. A fresh op at vin = 1 V lands there in tt sample 25
at every code we tried, and a power-up never reaches it.

How a point is solved
=====================

A bench hands its points (vin, the voltage at IOUT, the offset and the gain
code) to the solver, which runs two ngspice processes for them.

The start process solves one point, the start, with a fresh op. The start is
at the greatest vin of the points with offset code 16 and gain code 8, or at
a point the bench names. A step down in vin converges from it where a step up
by more than 0.3 V does not. Where the op lands off the working solution
(node A more than 0.1 V from vin, or iout beyond 40 uA), a power-up transient
takes its place: VDD and IREF rise from 0 over 10 us and the circuit settles
until 30 us.

The points process holds node voltages of the start as ``.nodeset``, apart
from the nodes that the fixture drives and those that Newton finds by
itself: the inner nodes of series stacks (a node that joins exactly two
transistor channels of one gate and one model, with nothing else on it but
wire capacitance, and is no port) and the nodes inside the kit's devices
(R's strips). Where the points change the
gain code, the start process also solves gain codes 0 and 15, and the nodes
those move by more than 0.5 V (the gain DAC's inverter outputs and switch
nodes) are left out. A stale level there, held against its inverter, keeps
Newton from converging at another gain code. The offset decoder's stale
levels do no harm, while leaving its nodes out kept even the start from
converging again, so offset codes keep every node.

The first op of the points process solves the start again. The start is
accepted only where that op converges by plain Newton within ngspice's limit
of 100 iterations and iout lands within 1 nA of the start's own. This is the
rule that catches an unsettled solution such as ngspice's pseudo-transient
fallback gave in sample 25: node A on vin is not enough, since the offset
code does not move node A. Then every point has an op of its own. Codes
change with ``alter`` on two code sources, TCODE and GCODE, which drive the
trim pins through behavioural bit sources, and no deck calls ``reset``.

A point counts where its op converged by plain Newton within 100 iterations,
node A is within 0.1 V of vin (of 0 V for vin at or below zero) and iout
within 40 uA. Points that fail are solved again from a start at the middle one
of them, since codes in one row of the offset DAC, or with one column, fail
and converge together. A point that four starts do not solve stops the bench
with an error. Both processes use KLU, which took a third of the sparse
solver's time for these ops; the power-up transient uses the sparse solver,
since KLU stalled in it, and gear integration, whose output current does not
ring.

Each op appends ngspice's iteration count and its values (``print``, which
keeps 12 digits where ``echo`` keeps 6) to a table of the run's own. A table
line out of place, a value that is not finite, a missing point or a missing
start file fails the bench.

The benches find node A themselves: in the extracted netlist it is the flat
net ``xfollower_A``, and in the schematic the net ``A`` of the instance
``Xfollower``. So ``signoff sim signoff/sqrt_extractor.toml trim --schematic``
runs as well.

Iterations and time
===================

Newton iterations of one point, on the extracted extractor with signoff's
start-up file (``rusage totiter`` around each op). Before is main at
7e85446 at tt, after is the whole ``signoff run signoff/sqrt_extractor.toml``
of this change, at the five corners and in 40 samples:

.. list-table::
   :header-rows: 1

   * - Point
     - Before
     - After
   * - a fresh op, tt, vin = 0.1 V
     - 512, with gmin stepping, 3.3 s
     - 512 once a run, as the start
   * - the start solved again
     - none
     - 8 to 19
   * - ``dc``, ``supply`` and ``compliance``
     - 512 to 523 each, gmin stepping at every point
     - 8 to 21 each
   * - ``trim``, offset and gain codes
     - 512 or more each, with up to four solver settings
     - 8 to 83 each, and one point in the whole run over 100, which a
       second start solved

A nodeset is dear. At every iteration of an op that still holds the
nodesets, ngspice clears each nodeset's row by searching the matrix once for
every node of the circuit (``ZeroNoncurRow`` in its ``CKTload``), and
``perf`` put that loop at about 60 % of an op on the extracted extractor with
all of the start's 363 nodesets. The rule above leaves out 237 of them: the
long-channel stacks of the offset DAC's units, of the LSB reference and of
one bias device, and R's inner nodes. It keeps the offset DAC's switch
nodes and the decoder's, whose loss costs iterations. In tt mismatch sample
4 (seed 4), on the extracted netlist of this change, 21 ops over three code
pairs and six offset codes took the same iterations at every point with 126
nodesets as with 363, iout agreed within 1e-5 nA, and the CPU time of an op
fell from 0.38 s to 0.21 s. The smaller set is not as strong everywhere:
in the 40 samples of ``trim`` in the 2-core CI run of 1959ce4, offset code 1
of sample 28 took 582 iterations from the shared start, where the whole set
had solved it at 5fb3f6c, and the solver solved it from a start of its own,
two more processes. Each op also adds a plot of every vector, and
each later op of the process runs slower for every plot kept, so a points
deck destroys its plots after each point: the start and the first batch of a
calibration, 87 points, took 28.8 s with the plots kept and 21.7 s without. A process
costs about 1.8 s to read and expand the netlist. The benches ``stability``
and ``ac`` keep one fresh op a process before their small-signal sweeps,
tried with the follower's solver settings in turn until node A follows vin,
since a start of their own would add a process and save nothing. An earlier try
that left the offset DAC's switch nodes out as well as its unit nodes and
R's inner nodes (175 of 371) sent every point back to gmin stepping; so did
leaving out the follower's six nodes alone.

CPU time of one bench run (user and system, ``python3 -m liroot.bench.NAME``
with signoff's environment and start-up file, on the extracted netlist of
main at 7e85446 before and of this change after):

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Before
     - After
   * - ``dc``
     - tt
     - 46.0 s
     - 12.6 s
   * - ``dc``
     - sample 1
     - 41.0 s
     - 12.5 s
   * - ``supply``
     - tt
     - 40.6 s
     - 11.8 s
   * - ``compliance``
     - tt
     - 9.6 s
     - 7.2 s
   * - ``trim``
     - tt, with the gain codes
     - 116.2 s
     - 37.9 s
   * - ``trim``
     - sample 1
     - 69.1 s
     - 17.4 s
   * - ``trim``
     - sample 25, with a power-up start
     - 316 s, with a step of 0.355 uA from wrong points
     - 23.3 s
   * - ``stability``
     - tt
     - 14.7 s
     - 14.7 s, unchanged
   * - ``ac``
     - tt
     - 6.9 s
     - 6.9 s, unchanged

Precision
=========

ngspice stops Newton when every node moves by less than its tolerance, which
for a branch current is 0.1 % of it. A point reached from a start at another
gain code or another input can therefore stop a few nA short. At tt, gain
code 6 at vin = 2.0 V read 8.73 nA above the same point solved again from a
start of its own, and gain code 7 2.14 nA, while codes 5 and the points at
0.5 V agreed within 0.01 nA. The offset codes change only the code from their
start, and the steps at tt are 98.05 to 98.08 nA. The supply current, a
branch of about 200 uA, is held to about 0.1 uA the same way: at tt it reads
205.40 uA from the start against 205.53 uA from the old fresh ops. A reltol of 3e-4 or 1e-4
would tighten the points, but the start of tt sample 21 at offset code 21 then
needs 938 iterations to be solved again, against 49 at 1e-3, so the benches
keep ngspice's reltol. The weakness is listed as
``open:miss:point_precision``.

The second simulation of the trim points is a power-up transient of one
mismatch sample (``characterisation/trim_transient.py``): VDD and IREF rise
over 10 us, offset code 6 holds until 30 us, then codes 7 to 10 follow every
10 us, and iout is averaged over the last 2 us of each code. In tt sample 25
on the extracted netlist it agrees with the bench's points within 0.043 nA at
every code (``characterisation/trim_transient.toml``), and the row change at
code 8 reads 97.97 nA in both. With code 6 held only to 20 us, iout was still
settling and read 2.4 nA low in samples 24 and 25.
