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
left to the bias block, which is not built yet (``open:cell:bias``).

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