==========
Bias block
==========

The bias block turns IREF, the 10 uA reference from the chip's bias
generator, into every bias of the extractor. IREF flows into a cascoded NMOS
mirror of eight units (1.25 uA each), and the mirror's outputs feed four
branches: the VBP diode of the follower's OTA, a pfet diode for VCP, a pfet
diode for VCM, and a small pfet mirror that sets I5's fixed part and the
current of the VCN diode stack. Every current is a unit ratio of IREF, and
every output is cascoded. The quarter-scale current IQ does not come from
here: the gain DAC makes it (doc/gain_dac.rst).

The NMOS mirror is a classic cascode. IREF enters a diode-connected device NB,
which sits on top of the plain diode of the reference units, and NB's gate
(the IREF pin itself) is the gate of every output cascode. NB runs at the
cascodes' current density, so each output unit sees the reference unit's
drain voltage. No bias loop is involved, so the block cannot rest at zero
current once IREF flows, and it needs no start-up circuit.

The pfet outputs use VCP as their cascode gate. Their reference PR is a
plain diode, like the VBP diode, which must be a diode of the OTA's unit. VCP
follows VDD, so the output units' drain voltages, and with them the ratios,
do not move with the supply.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IREF
     - 10 uA pushed in by the bias generator and sunk to VSS; sits at 2.13 to
       2.25 V over the corners
   * - VBP
     - gate of a 2/8 pfet diode (``sizing.OTA_BIAS_UNIT``) carrying 2.5 uA,
       for the OTA's current sources
   * - VCM, VCP, VCN
     - cascode gates of sqrt_core's signal mirror, I4 source and I4 sink
   * - I5
     - I5's fixed part, sourced into IOUT
   * - VDD, VSS
     - supply

Sizes
=====

Sizes are the constants in ``liroot/cells/bias.py`` (W/L in um). Each mirror
is drawn with the mirror primitive and has one multi-finger cascode an output.

.. list-table::
   :header-rows: 1

   * - Part
     - Units
     - Cascodes
   * - NMOS mirror (4/3)
     - NR 8 (IREF), NBP 2 (VBP), NCP 2 (VCP), NCM 2 (VCM), N5 1 (I5's
       mirror), in 3 rows of 5
     - 2/3 a unit, gate IREF; NB is 4 fingers of 4/3 over NR
   * - VBP diode (2/8)
     - PB, one pfet at 2.5 uA
     -
   * - I5's mirror (3/3)
     - PR 5 (fed by N5), PI5 6 (I5), PCN 4 (VCN diode), in 3 rows of 5
     - PI5's is 6 fingers of 3/4, PCN's 2 fingers of 6/4, gate VCP
   * - VCP and VCM diodes
     - one pfet each, 0.42/5 and 0.42/6, at 2.5 uA
     -
   * - VCN diode stack
     - two nfets of 1/20 in series, both gates on VCN, at 1.0 uA
     -

The gate voltages come from long diodes whose overdrive moves with the process
corner as the windows of sqrt_core require. Those windows were found by
sweeping each gate voltage on the schematic with the others fixed (runs not
kept in the repository) and reading the least vds - vdsat of every unit and
cascode of sqrt_core over the input range. VCN has the narrowest one, about
1.75 to 1.85 V for 0.1 V of margin at tt and shifted up by 50 mV at ss and
down by 50 mV at ff. The series stack of two 1/20 nfets lands on those values
(1.82, 1.87 and 1.77 V), where a single narrow device moved twice as far
between the corners.

Every pfet cascode with more than 3 V across it is 4 um long (the body-current
rule of ``sizing.check_cascode``). ``bias.pfet_cascodes`` checks the rule with
the lowest drain voltages seen in the runs: PCN's cascode has 3.75 V across it
and PI5's 2.5 V. The NMOS cascodes are 3 um long.

The block draws 2.5 uA for each of VBP, VCP and VCM, 1.25 uA for I5's mirror
and 1.0 uA for the VCN stack, so 9.75 uA of its own besides IREF. I5 (1.5 uA)
counts in the core's budget.

I5's fixed part is 10 uA * 1/8 * 6/5 = 1.50 uA from the unit ratios. The
target is 15.5 offset LSB of 0.0978 uA, which is 1.516 uA, so the ratios give
1.05 % (0.16 LSB) less. The nearest exact ratio, 5/33, takes far more units
than the area allows. The offset trim centres what is left.

Results
=======

Bench ``startup`` ramps VDD from 0 V to the corner's supply in 10 us with IREF
present from the start, holds I5 at 3.0 V, and runs to 60 us.
It prints the settled values, the block's own current and the time after
which every current stays within 1 % and every gate voltage within 10 mV of
its final value. Bench ``biased_core`` runs the sqcore sweep (i_in 2 to 59 uA,
IOUT at 3.0 V) with the bias block driving sqrt_core's cascode gates. Its IQ
is a 5 uA current source of the bench from the core's supply, because the gain
DAC makes the quarter-scale current in the extractor. sqrt_core and the
quadratic cell are the committed schematics, and the bias
block is whichever netlist signoff hands the bench. The figures below are
from ``signoff sim signoff/sqrt_extractor.toml startup --corner CORNER`` and
the same for ``biased_core``, on the extracted bias block. The schematic gives
the same values to the third digit.

.. list-table:: Start-up and currents
   :header-rows: 1

   * - Corner
     - settled by
     - I5
     - I5 / IREF
     - own current
   * - tt
     - 9.99 us
     - 1.493 uA
     - 0.1493
     - 9.745 uA
   * - ss_4v5
     - 9.99 us
     - 1.485 uA
     - 0.1493
     - 9.694 uA
   * - ss_5v5
     - 10.0 us
     - 1.505 uA
     - 0.1498
     - 9.800 uA
   * - ff_4v5
     - 9.99 us
     - 1.499 uA
     - 0.1491
     - 9.792 uA
   * - ff_5v5
     - 10.0 us
     - 1.491 uA
     - 0.1498
     - 9.707 uA

Every value has settled when the ramp ends. The lowest settled current is
99.4 to 99.9 % of its unit-ratio value at the corner's IREF (row
``bias_startup_current``, at least 95 %). The I5 ratio rises by 0.3 to 0.5 %
between 4.5 V and 5.5 V. Most of it is body current in N5's cascode, whose
drain sits one pfet diode below VDD.

.. list-table:: Gate voltages and sqrt_core with the bias block
   :header-rows: 1

   * - Corner
     - VDD - VCM
     - VDD - VCP
     - VCN
     - VDD - VBP
     - transfer error
     - core supply
     - least margin
   * - tt
     - 2.490 V
     - 2.331 V
     - 1.821 V
     - 1.811 V
     - 0.315 %
     - 171.84 uA
     - 0.145 V
   * - ss_4v5
     - 2.607 V
     - 2.441 V
     - 1.871 V
     - 1.862 V
     - 0.303 %
     - 171.85 uA
     - 0.152 V
   * - ss_5v5
     - 2.616 V
     - 2.449 V
     - 1.879 V
     - 1.867 V
     - 0.345 %
     - 171.99 uA
     - 0.148 V
   * - ff_4v5
     - 2.383 V
     - 2.231 V
     - 1.772 V
     - 1.760 V
     - 0.308 %
     - 171.74 uA
     - 0.135 V
   * - ff_5v5
     - 2.375 V
     - 2.224 V
     - 1.769 V
     - 1.756 V
     - 0.369 %
     - 171.89 uA
     - 0.140 V

The transfer error is at most 1.0 % (row ``biased_core_transfer_error``) and
lies below the 0.37 to 0.47 % that the bench's fixed voltages give. With the
bench's VCM = VDD - 3.0 V, M13's cascode sat 0.09 V (ss) and 0.16 V (ff) below
its saturation voltage at 4.5 V, and the sink units of MNQ, MNS and MNP sat at
their saturation voltage with VCN = 1.6 V. The least margin is the vds - vdsat
of the worst device of sqrt_core over the sweep (row
``biased_core_saturation``), every time on MNS's cascode, whose drain is M14's
gate. The core supply counts the bench's IQ, as the sqcore bench does.

MNP's cascode
=============

The drain of MNP's cascode is PQ, one pfet diode below VDD, and its source sits
one VGS below VCN. We cannot move PQ from the bias block, so we set VCN at the
top of the window that MNS's cascode allows, 0.17 to 0.27 V above the bench's
1.6 V. That takes 0.13 to 0.20 V off the cascode's drain-source voltage at
5.5 V and cuts its substrate current, which MPS copies four times into M14, by
a third to a half. The values are the sum over its two fingers at i_in = 2 uA
(figure ``biased_core.mnp_body_na``). Both columns come from the same deck,
one with the bench's fixed voltages, and the bias block's column is from the
runs of the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCN = 1.6 V
     - bias block
   * - tt
     - 4.09 nA
     - 2.10 nA
   * - ss_5v5
     - 18.6 nA (3.47 V across)
     - 9.95 nA (3.27 V)
   * - ff_5v5
     - 22.0 nA (3.53 V across)
     - 15.3 nA (3.40 V)
   * - ss_4v5, ff_4v5
     - 0.36 nA, 0.50 nA
     - 0.10 nA, 0.24 nA

Layout and area
===============

The nfet devices share one substrate ring: the NMOS mirror, with NB and the
VCN stack beside it. The pfet devices share one n-well and its ring: I5's
mirror, and the VBP, VCP and VCM diodes in a column on its right. Each group is under 25 um tall, so every diffusion is within 15 um of
its ring (LU.2 and LU.3) without tap bars. The links between the groups run
on metal 4 over the bottom rows of the pfet group, which use metal 3 at
most, and metal 3 stubs drop to them from the pins. The drawing checks that
no stub from the nfet group runs into the pfet group's metal 3. The ports
are labelled on metal 3, VDD on the n-well ring's right side.

The block measures 59.3 by 48.2 um, 2,859 um2 against its budget of 3,500 um2
(signoff's ``bias.area_um2``, which includes the thick-oxide marker that
Magic grows around the devices), 515 um2 less than with the quarter mirror,
before the gain DAC took over IQ. It passes drc, lvs and pex and ``make
check-layout``.

Not met
=======

* I5's fixed part is 1.05 % under 15.5 LSB (1.50 against 1.516 uA at 10 uA),
  from the unit ratios.
* The temperature crossings (``--at temp=T``) keep
  ``biased_core_transfer_error`` (the core on the bias block, with an ideal
  input current and without R) between 0.20 and 0.64 %. The whole
  extractor's error over temperature is not measured yet, because runs away
  from 27 C hold R at its 27 C value (``open:miss:resistor_tempco``), and
  R's temperature coefficient moves K and i_in directly. At 125 C (tt and
  ff) the least saturation margin is -0.16 V, on MNS's cascode. The three gate
  voltages are diodes at large overdrive, so they rise with temperature
  (VCN by about 80 mV from 27 C to 125 C) where sqrt_core needs them to fall.
  At ff_4v5 and 125 C no VCN at all holds MNS and its cascode in saturation
  with 0 V of margin, so part of this is the core's own headroom. I5 / IREF
  runs from 0.1472 at -40 C to 0.1525 at 125 C. The figures are in the
  crossings document, section Bias block.
