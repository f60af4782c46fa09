=========
Crossings
=========

Each block's shortest bench runs once, outside CI, at the crossings that the
ranges allow: slow and cold, fast and hot at both supplies, and, for blocks
with resistors or capacitors, ss transistors with low passives and ff with
high ones. A failure there is mended and kept as a row of the configuration,
or listed here. The study stays open (``open:study:crossings``) until every
block has run.

Quadratic cell
==============

Bench ``core`` on the extracted quadratic cell, row ``quadratic_law`` (at most
0.6 %). The cell has no resistors or capacitors, so only temperature crosses
the transistor corners. Every case holds. Each figure comes from
``signoff sim signoff/sqrt_extractor.toml core --corner CORNER --at temp=T``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - fit_error_pct
     - out_20u_ua
   * - ss_4v5
     - -40 C
     - 0.4645
     - 10.081
   * - ss_5v5
     - -40 C
     - 0.4645
     - 10.081
   * - tt
     - -40 C
     - 0.4628
     - 10.096
   * - tt
     - 125 C
     - 0.3924
     - 10.089
   * - ff_4v5
     - 125 C
     - 0.3988
     - 10.107
   * - ff_5v5
     - 125 C
     - 0.3988
     - 10.107

The supply does not reach this bench, since the currents are ideal and IOUT
is held at 3.0 V. The headroom of the real I4 source and sink at 4.5 V is
checked with the bias block in place (section Bias block).

Current path around the quadratic cell
======================================

Bench ``sqcore`` on the extracted ``sqrt_core``, row ``core_transfer_error``
(at most 1.0 %). The block has no resistors or capacitors. The cascode gates
are held at the bench's fixed voltages, so these runs do not yet include the
bias block's own drift. Every case holds, ``core_supply`` (at most 169.4 uA)
included. The figures are from the dense layout of ``sqrt_core`` and match
the first layout's to the third digit. Each comes from ``signoff sim
signoff/sqrt_extractor.toml sqcore --corner CORNER --at temp=T --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - transfer_error_pct
     - idd_ua
     - out_20u_ua
   * - ss_4v5
     - -40 C
     - 0.6511
     - 167.22
     - 10.079
   * - ss_5v5
     - -40 C
     - 0.7478
     - 167.36
     - 10.143
   * - tt
     - -40 C
     - 0.6714
     - 167.35
     - 10.114
   * - tt
     - 125 C
     - 0.2101
     - 167.66
     - 10.148
   * - ff_4v5
     - 125 C
     - 0.2616
     - 167.72
     - 10.172
   * - ff_5v5
     - 125 C
     - 0.3268
     - 167.88
     - 10.223
Bias block
==========

Benches ``biased_core`` and ``startup`` on the extracted bias block, with the
schematics of ``sqrt_core`` and the quadratic cell (rows
``biased_core_transfer_error``, at most 1.0 %, and ``biased_core_saturation``,
at least 0 V). Each figure comes from ``signoff sim
signoff/sqrt_extractor.toml BENCH --corner CORNER --at temp=T``. The block
starts and its currents settle with the ramp in every case. The saturation
row fails at 125 C, as described in the bias block's document, section Not
met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - transfer_error_pct
     - saturation_margin_v
     - VCN
     - I5 / IREF
   * - ss_4v5
     - -40 C
     - 0.5853
     - 0.161
     - 1.769 V
     - 0.1472
   * - ss_5v5
     - -40 C
     - 0.6431
     - 0.163
     - 1.774 V
     - 0.1476
   * - tt
     - -40 C
     - 0.5857
     - 0.146
     - 1.723 V
     - 0.1472
   * - tt
     - 125 C
     - 0.2016
     - -0.156
     - 1.961 V
     - 0.1515
   * - ff_4v5
     - 125 C
     - 0.2535
     - -0.159
     - 1.905 V
     - 0.1513
   * - ff_5v5
     - 125 C
     - 0.2954
     - -0.156
     - 1.903 V
     - 0.1525

Extractor, whole
================

Bench ``dc`` on the extracted ``sqrt_extractor``, row ``ideal_trim_error``
(at most 1.5 %). The extractor has R and the compensation capacitor, so the
transistor corners are crossed with the passives as well: ss at 4.5 V with low
R and C, and ff at 5.5 V with high R and C, run from a configuration that adds
these two corners to the sign-off's and is not kept. Every case holds. Note
that R stays at its 27 C value at -40 C and 125 C, since ngspice does not apply
res_xhigh_po's tc1 and tc2 and the explicit scaling is not built yet
(``open:miss:resistor_tempco``). Each figure comes from ``signoff sim
signoff/sqrt_extractor.toml dc --corner CORNER --at temp=T --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - ideal_trim_error_pct
     - untrimmed_error_pct
     - iout_fs_ua
   * - ss_4v5
     - -40 C
     - 0.279
     - 16.5
     - 13.20
   * - ss_5v5
     - -40 C
     - 0.289
     - 15.9
     - 13.30
   * - tt
     - -40 C
     - 0.393
     - 9.6
     - 14.33
   * - tt
     - 125 C
     - 0.168
     - 9.5
     - 14.32
   * - ff_4v5
     - 125 C
     - 0.280
     - 6.7
     - 15.71
   * - ff_5v5
     - 125 C
     - 0.381
     - 6.5
     - 15.67
   * - ss, 4.5 V, low R and C
     - 27 C
     - 0.365
     - 7.2
     - 15.62
   * - ff, 5.5 V, high R and C
     - 27 C
     - 0.309
     - 15.7
     - 13.33

Follower loop
=============

Bench ``stability`` on the extracted ``sqrt_extractor``, row ``phase_margin``
(at least 60 degrees), with the same crossings as the ``dc`` bench above and
the same note on R's temperature coefficient. Every case holds. The figures
come from ``signoff sim signoff/sqrt_extractor.toml stability --corner CORNER
--at temp=T --samples 0``, and the two passive crossings from the same
configuration with two added corners, which is not kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - phase_margin_deg
     - unity_gain_hz (least)
   * - ss_4v5
     - -40 C
     - 81.2
     - 4.25 MHz
   * - ss_5v5
     - -40 C
     - 82.2
     - 4.23 MHz
   * - tt
     - -40 C
     - 76.8
     - 4.75 MHz
   * - tt
     - 125 C
     - 68.1
     - 2.83 MHz
   * - ff_4v5
     - 125 C
     - 63.0
     - 3.23 MHz
   * - ff_5v5
     - 125 C
     - 63.7
     - 3.15 MHz
   * - ss, 4.5 V, low R and C
     - 27 C
     - 66.8
     - 4.12 MHz
   * - ff, 5.5 V, high R and C
     - 27 C
     - 77.9
     - 3.36 MHz

The margin is least at ff and 125 C, 3 degrees above the limit, so the
crossings are where the follower's compensation has the least room.

5 V logic
=========

Bench ``tran_GATE`` on each extracted logic sample cell, rows ``GATE_truth``
(no wrong output). The gates have no resistors or capacitors, so only
temperature crosses the corners: ss at -40 C and 4.5 V and 5.5 V, tt at -40 C
and 125 C, and ff at 125 C and both supplies. Every gate gives every output
right in every case (``signoff sim signoff/sqrt_extractor.toml tran_GATE
--corner CORNER --at temp=T --samples 0``). The worst delay of each gate is
at tt and 125 C.

.. list-table::
   :header-rows: 1

   * - Gate
     - truth_errors
     - delay_ns over the six cases
   * - inv
     - 0
     - 0.136 to 0.170
   * - nand2
     - 0
     - 0.161 to 0.191
   * - nor2
     - 0
     - 0.211 to 0.269
   * - aoi21
     - 0
     - 0.248 to 0.319
   * - tgate
     - 0
     - 0.067 to 0.088
   * - dff (clock to Q)
     - 0
     - 0.706 to 0.926

Trims
=====

Bench ``trim`` on the extracted ``sqrt_extractor``, rows
``offset_trim_step`` (at most 0.1 uA), ``offset_trim_range`` (at least
1.5 uA) and our ``offset_least_step`` (at least 0.09 uA). Temperature crosses
the transistor corners as for the logic gates. Every case holds. Each figure
comes from ``signoff sim signoff/sqrt_extractor.toml trim --corner CORNER
--at temp=T --samples 0``. The two ss cases ran before the bench wrote its
points to a table of their own. The others ran after it, because a cut line
in the log had sent points to the second solver setting and given wrong
steps at tt and 125 C (0.114 uA) and ff_4v5 and 125 C (0.112 uA), see the
design review's row on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - offset_step_ua
     - offset_least_step_ua
     - offset_range_ua
     - chain_error_pct
     - i4_least_step_ua
   * - ss_4v5
     - -40 C
     - 0.0975
     - 0.0974
     - 1.5099
     - -0.138
     - 0.594
   * - ss_5v5
     - -40 C
     - 0.0987
     - 0.0985
     - 1.5283
     - 0.073
     - 0.594
   * - tt
     - -40 C
     - 0.0981
     - 0.0980
     - 1.5200
     - 0.028
     - 0.596
   * - tt
     - 125 C
     - 0.0981
     - 0.0954
     - 1.5157
     - -0.255
     - 0.582
   * - ff_4v5
     - 125 C
     - 0.0986
     - 0.0913
     - 1.5146
     - -0.823
     - 0.585
   * - ff_5v5
     - 125 C
     - 0.0978
     - 0.0905
     - 1.5027
     - -0.616
     - 0.576

At 125 C the steps into codes 8 and 16, where a row's full line turns on,
are the least (0.0913 and 0.0946 uA at ff_4v5, the others 0.0977 to
0.0986 uA). The range at ff_5v5 and 125 C keeps only 0.18 % over its limit,
because the chain's error there is -0.6 %.

The passives cross the transistors at 27 C as for the extractor's dc bench,
ss at 4.5 V with low R and C and ff at 5.5 V with high R and C, from a
configuration that adds these two corners to the sign-off's and is not kept
(``signoff sim CONFIG trim --corner CORNER --samples 0``). Both hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_step_ua
     - offset_least_step_ua
     - offset_range_ua
     - chain_error_pct
     - i4_least_step_ua
   * - ss, 4.5 V, low R and C
     - 0.0974
     - 0.0973
     - 1.5093
     - -0.179
     - 0.591
   * - ff, 5.5 V, high R and C
     - 0.0977
     - 0.0976
     - 1.5134
     - 0.095
     - 0.596
