======================
Modulator requirements
======================

The modulator dsm1 is a first-order, current-input delta-sigma converter that
reads the extractor's output. IOUT discharges a cap_mim_m3_1 array, a clocked
comparator compares the plate with 3.0 V at each clock edge, and a flip-flop
switches a 20 uA feedback current source onto the plate for one period. The
ones density is then iout/20 uA, and a counter decimator counts the ones over
256 cycles. The plate must stay inside the IOUT compliance while the loop is
in regulation. That range, about 2.3 V to 4.0 V at a 4.5 V supply, is from
the plan, not reproduced here (the architecture, section Signal path).

The block is not built yet. It is laid out with the primitive library and
signed off with the extractor, and its mean-code error is a stretch row of the
specification.

Rules from the second review
============================

These rules come from the second review of the plan (Design review, section
Second review). The block is signed off only once each holds.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Rule
     - Reason
     - Bench or check
   * - The loop flip-flop is drawn at transistor level inside dsm1, with
       layout, LVS and extraction. Only the decimator and the trim register
       stay digital models.
     - The flip-flop is inside the loop. A model leaves a placed dsm1 with
       an open loop and hides its delay, drive and supply load.
     - drc, lvs and pex of dsm1, and the mean-code bench on its extracted
       netlist
   * - The output reads code 0 while the current in M6 is below about
       0.5 uA (25 mV at the input).
     - On the extracted ``sqrt_core`` the output at zero input runs from
       -3.17 uA to +0.94 uA over 40 untrimmed samples (about 12 codes of 256
       at the top), and it moves by 0.8 uA with VDD (section Output at zero
       input below).
     - the vin = 0 V and -0.2 V cases, on trimmed mismatch samples as well
       as at typical
   * - The plate is clamped inside the IOUT compliance, and the capacitor is
       sized so that the loop recovers within one decimation window at
       ss_5v5.
     - At zero input the extractor sources up to 5 uA (4.98 uA on the
       quadratic cell alone with no excess, from the cell-only zero-input deck
       that the ``zero_input`` bench replaced, and 3.17 uA in the worst of 40
       samples of ``sqrt_core``) and the feedback can only add charge, so the
       plate rises to about VDD. The swing back to 3.0 V is 2.5 V at 5.5 V
       against 2.0 V at 5.0 V, a quarter larger.
     - the recovery case after vin returns to 0.1 V, at tt and at ss_5v5

Output at zero input
====================

With no input current M6, M7 and M13 are off, so the output is what the
quadratic cell makes of the excess of the I4 source over its sink in M14, less
I5. M14 then sits in weak inversion, where a few tens of nanoamps of excess
move I16 by a microamp. The bench ``zero_input`` runs the extracted
``sqrt_core`` with its own MP5 as I5, a 5 uA quarter-scale current and IOUT at
3.0 V, untrimmed, and prints iout (sunk) at i_in = 0 and at 0.2 uA
(vin = 10 mV, where the ideal output is 1.0 uA). The figures are from
``signoff run signoff/sqrt_extractor.toml``.

.. list-table::
   :header-rows: 1

   * - Where
     - iout at i_in = 0
     - iout at i_in = 0.2 uA
   * - tt
     - -0.69 uA
     - 0.62 uA
   * - ss_4v5, ff_4v5
     - -0.89 uA, -0.84 uA
     - 0.57 uA, 0.53 uA
   * - ss_5v5, ff_5v5
     - -0.08 uA, -0.06 uA
     - 0.88 uA, 0.87 uA
   * - 40 samples at tt
     - -3.17 uA to +0.94 uA (11 above zero)
     - -2.43 uA to +1.47 uA

The supply dependence comes from the reference of the I4 source. MPQ's diode
carries the current of the sink's copy MNP plus the body current of MNP's
cascode, whose drain sits one PMOS diode below VDD. That drain rises from
2.93 V to 3.93 V between 4.5 V and 5.5 V, the cascode's body current grows
from 0.0004 uA to 0.020 uA, and MPS copies it four times into M14. The excess
in M14 goes from 0.052 uA to 0.125 uA and the output from -0.90 uA to
-0.08 uA (``ngspice -b zero_input_vdd.sp`` in ``characterisation/``, on the
schematic at tt, with a test that checks this account).

For the modulator this means:

* The sign of iout at zero input is not known. In most samples the block
  sources current and the integrator runs to its clamp, and in about one in
  four (11 of 40) it sinks up to 0.94 uA and would read as flow. The code-0 rule must
  therefore read the current in M6 through ISENSE, a copy of one M6 unit that
  does not see the excess in M14, and never the sign of iout.
* Between 0 and 0.2 uA the output crosses a range of up to 3 uA in the
  samples, so below the rule's threshold (0.5 uA in M6, 25 mV) the code is
  meaningless and must be forced.
* The trim moves these figures by up to 1.5 uA, so the rule is judged on
  trimmed samples once the calibration exists, at 4.5 V and at 5.5 V.
