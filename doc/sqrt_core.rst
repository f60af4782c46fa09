=========================================
Current path around the quadratic cell
=========================================

``sqrt_core`` is the extractor without its follower, resistor, bias block and
trim DACs. The follower's M5 draws i_in out of the PMOS diode M6, and M7 copies
it into the quadratic cell's M14. M13 sources i_in/4 into IOUT, and the
quarter-scale current from the gain DAC sets I4 and I5. The block sinks

    iout = I16 - i_in/4 - I5

at IOUT, which is K*sqrt(vin) with K = sqrt(I4/(4R)) for vin = i_in * R.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - IIN
     - M6's diode node; M5's drain draws i_in from it
   * - IQ
     - the quarter-scale current, 5 uA sourced into the block
   * - IOUT
     - output, sinks iout; benches hold it at 3.0 V
   * - VCM, VCP, VCN
     - cascode gates of the signal mirror, the I4 source and the I4 sink
       (VDD - 3.0 V, VDD - 2.1 V and 1.6 V on the bench until the bias block
       exists)
   * - VDD, VSS
     - supply; the quadratic cell's deep n-well is tied to VDD inside

.. list-table:: Mirrors
   :header-rows: 1

   * - Mirror
     - Units (W/L in um)
     - Cascodes
   * - signal, pfet
     - M6 12, M7 12, M13 3 (4/4), in 3 rows of 9
     - one each on M7 (8 fingers of 12/4) and M13 (2 fingers of 12/4), gate
       VCM, so M7's drain sits near M6's
   * - I4 sink, nfet
     - MNQ 2 (diode of IQ), MNS 8 (sink at M14/M15), MNP 2 (3/16), in 6
       rows of 2
     - one each on MNQ, MNS and MNP (2, 8 and 2 fingers of 4/4), gate VCN
   * - I4 source and I5, pfet
     - MPQ 2 (diode fed by MNP), MPS 8 (source into M15), MP5 2 (I5 into
       IOUT) (5/10), in 3 rows of 4
     - one each on MPQ, MPS and MP5 (2, 8 and 2 fingers of 6/4), gate VCP

The I4 copies carry 2.5 uA a unit at about 0.5 V of overdrive, because their
mismatch adds straight to i_in and is largest in relative terms at 2 uA. The
overdrive comes from the sizing runs on the schematic, which are not kept in
the repository and are not reproduced here. Every cascode is at least 4 um
long, since a 2 um pfet cascode with about 3.4 V across it draws 19.2 % of its
current as body current at ff and 5.5 V
(``ngspice -b characterisation/pfet_cascode_body.sp``). The sizing code
holds every pfet cascode with more than 3 V across it to 4 um
(``sizing.core_cascodes``, taking VDD at 5.5 V and each drain at its lowest),
and the row ``core_supply`` catches a cascode that draws body current anyway:
with the signal cascodes at 2 um the core draws 170.97 uA at ss_5v5 against
169.4 uA (fault ``short_cascode``). A cascode carries the current of all its
device's units at the same density as one a unit would, so it needs no
matching and is drawn as one multi-finger device.

Layout and area
===============

Each mirror is a two-dimensional common-centroid array from the mirror
primitive, with a dummy at both ends of every row and the cascodes in one row
over the array. Within a row every strip goes up to a metal 2 track of its net
that runs over the devices, and metal 3 verticals over the array join the rows
to the cascodes. A tap bar crosses each ring between the array and the cascode
row, because a ring around a tall array leaves its middle more than 15 um from a
tap (the latch-up rules LU.2 and LU.3). The two pfet mirrors share one n-well
and its ring, and the sink has a substrate ring of its own.

The core stacks the quadratic cell, the sink and the two pfet mirrors, and
joins them over the top. Shared nets (X, Y, IOUT, PQ, VDD and VSS) each have a
metal 3 vertical in a band over the right end of the arrays, where the narrower
cascode rows leave the metal 3 free, and metal 4 links run from each pin to its
vertical. The ports IIN, IQ, VCM, VCN and VCP are labelled on the mirrors' own
pins. The space to the right of the quadratic cell, about 30 by 24 um, is kept
for M5's isolated p-well, which the follower will add beside the quadratic
cell's deep n-well.

The areas below are the outlines in the layout that ``make layouts`` builds,
and the total is signoff's figure ``sqrt_core.area_um2`` from ``signoff run
signoff/sqrt_extractor.toml``. The budget is the block's share of the
extractor's 40,000 um2 (the architecture, section Area).

.. list-table::
   :header-rows: 1

   * - Part
     - Area
   * - signal and source mirrors in one n-well (69.4 by 62.6 um)
     - 4,347 um2
   * - sink mirror in its ring (70.2 by 33.6 um)
     - 2,360 um2
   * - quadratic cell (39.5 by 23.9 um)
     - 942 um2
   * - links over the quadratic cell, the space kept for M5, the ports'
       links to the left edge, outer ring
     - 2,244 um2
   * - ``sqrt_core`` against its budget of 14,000 um2
     - 9,893 um2 (22,173 um2 as first drawn)

Results
=======

Bench ``sqcore`` drives i_in from 2 uA to 59 uA into M6, 5 uA into IQ and
holds IOUT at 3.0 V. It fits a*sqrt(vin) + b through the two ends of the sweep,
as a two-point trim would, and prints the worst deviation in percent of
K*sqrt(2.5 V) = 15.81 uA. The figures below are from ``signoff run
signoff/sqrt_extractor.toml`` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - core_transfer_error
     - at most 1.0 %
     - 0.37 to 0.49 % over the five corners, worst at ff_5v5
   * - core_transfer_error_mc
     - at most 1.0 % in each of 40 samples
     - worst 0.93 % (see Coupling below)
   * - core_supply
     - at most 169.4 uA, the hand sum of the branches (167.75 uA) plus 1 %
     - 167.35 to 167.69 uA over the five corners
   * - zero_input_0, zero_input_200n (stretch)
     - none
     - -0.89 to -0.06 uA and 0.53 to 0.88 uA over the five corners
       (Modulator requirements, section Output at zero input)
   * - zero_input_0_mc, zero_input_200n_mc (stretch)
     - none
     - -3.17 to +0.94 uA and -2.43 to +1.47 uA over 40 samples
   * - core_area (stretch), and a goal of at most 14,000 um2
     - 14,000 um2 budget
     - 9,893 um2

The output at i_in = 20 uA is 10.13 uA on the schematic at tt
(``signoff sim signoff/sqrt_extractor.toml sqcore --schematic --corner tt``)
against 10.0 uA from the square law through the mirror ratios
(tests/test_sqcore_bench.py).

Coupling
========

The redraw runs nets over the matched arrays on metal 2 to metal 4. The rows'
figures are DC, and the extraction carries capacitance only (signoff's
parasitics "c"), so coupling can move none of them. The corners agree with
the first layout to the fourth digit (``core_transfer_error`` 0.3717 to
0.4874 % against 0.3717 to 0.4876 %). The worst of 40 samples went from
0.67 % to 0.80 %, and that is a change of draw, not of the circuit: one
cascode a device instead of one a unit changes the netlist, and with it the
mismatch that each seed gives every device (Design review, the finding that
mismatch draws depend on the netlist's order). Over
300 samples of the extracted netlist the two layouts give the same spread
(``signoff sim signoff/sqrt_extractor.toml sqcore --samples 300``):

.. list-table::
   :header-rows: 1

   * - Layout
     - mean
     - sigma
     - worst of 300
     - worst of samples 1 to 40
   * - first drawing (22,173 um2)
     - 0.448 %
     - 0.100 %
     - 0.814 %
     - 0.669 %
   * - dense drawing (9,749 um2)
     - 0.457 %
     - 0.102 %
     - 0.804 %
     - 0.804 %

The schematic gives 0.632 % as its worst of the same 40 seeds (``signoff sim
signoff/sqrt_extractor.toml sqcore --schematic --samples 40``), again a
different draw because the extracted netlist orders its devices differently.
The sense unit on ISENSE, which came with the extractor, changed the netlist
once more. The worst of the 40 seeds is now 0.93 % (sample 14), and 300 samples
give a mean of 0.458 %, a sigma of 0.104 % and a 99th percentile of 0.81 %, the
same spread with a new draw. The row holds, but its worst of 40 can come within
0.1 % of its limit.
The coupling the metal 4 links add matters for the bandwidth and phase-margin
rows, which come with the follower and are measured on the extracted netlist.
