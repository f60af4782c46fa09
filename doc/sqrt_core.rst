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
     - M6 12, M7 12, M13 3 (4/4)
     - on M7 and M13 (8/4, gate VCM), so M7's drain sits near M6's
   * - I4 sink, nfet
     - MNQ 2 (diode of IQ), MNS 8 (sink at M14/M15), MNP 2 (3/16)
     - on every unit (4/4, gate VCN)
   * - I4 source and I5, pfet
     - MPQ 2 (diode fed by MNP), MPS 8 (source into M15), MP5 2 (I5 into
       IOUT) (5/10)
     - on every unit (6/4, gate VCP)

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
169.4 uA (fault ``short_cascode``). Each mirror is a common-centroid array from
the mirror primitive, and the three sit with the quadratic cell inside one
substrate ring, joined by metal 3 channels above each row of blocks and a metal
2 channel on the right.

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
     - worst 0.67 %
   * - core_supply
     - at most 169.4 uA, the hand sum of the branches (167.75 uA) plus 1 %
     - 167.35 to 167.69 uA over the five corners
   * - zero_input_0, zero_input_200n (stretch)
     - none
     - -0.89 to -0.06 uA and 0.53 to 0.88 uA over the five corners
       (Modulator requirements, section Output at zero input)
   * - zero_input_0_mc, zero_input_200n_mc (stretch)
     - none
     - -3.05 to +0.84 uA and -1.79 to +1.46 uA over 40 samples
   * - area
     - none of its own
     - 22,173 um2 (signoff's figure ``sqrt_core.area_um2``)

The output at i_in = 20 uA is 10.13 uA on the schematic at tt
(``signoff sim signoff/sqrt_extractor.toml sqcore --schematic --corner tt``)
against 10.0 uA from the square law through the mirror ratios
(tests/test_sqcore_bench.py).
