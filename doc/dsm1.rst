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
     - A source/sink excess of 0.3 uA in M14 gives +0.83 uA at zero input on
       the extracted quadratic cell at tt, about 11 codes of 256
       (``signoff sim signoff/sqrt_extractor.toml zero_input --corner tt``).
     - the vin = 0 V and -0.2 V cases, on trimmed mismatch samples as well
       as at typical
   * - The plate is clamped inside the IOUT compliance, and the capacitor is
       sized so that the loop recovers within one decimation window at
       ss_5v5.
     - At zero input the extractor sources up to 5 uA (4.98 uA with no
       excess in the same run) and the feedback can only add charge, so the
       plate rises to about VDD. The swing back to 3.0 V is 2.5 V at 5.5 V
       against 2.0 V at 5.0 V, a quarter larger.
     - the recovery case after vin returns to 0.1 V, at tt and at ss_5v5
