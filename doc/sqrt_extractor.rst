==============================
Square-root extractor, whole
==============================

``sqrt_extractor`` is the whole block: the bias block, the follower with its
resistor, the current path around the quadratic cell and both trims, inside
one substrate ring. The follower forces VIN onto R = 50 kOhm, M5 draws
i_in = vin/R out of the PMOS diode M6 in ``sqrt_core``, and the block sinks

    iout = I16 - i_in/4 - I5 + TOS x LSB

at IOUT, with LSB = IREF / 102. IREF flows into the trims' reference
``lsb_ref``, which feeds the bias block 10 uA, the offset DAC its LSB and the
gain DAC IREF / 3. The gain DAC makes the quarter-scale current IQ from
TGAIN, and the bias block makes every other current and cascode gate. I5
carries a fixed 15.5 LSB, so offset code 15.5 cancels it. The blocks are
described in their own documents (Follower, Bias block, Current path around
the quadratic cell, Trims).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VIN
     - sensor voltage, 0.1 V to 2.5 V, the follower's plus input
   * - IOUT
     - output, sinks iout; the benches hold it at 3.0 V
   * - IREF
     - 10 uA reference pushed into the block. The pin sits at 3.61 V
       (ff_5v5) to 3.76 V (ss_5v5), at every input and nearly the same at
       4.5 V and 5.5 V, so at 4.5 V it leaves the chip's bias generator
       0.75 V (ss_4v5) to 0.88 V (ff_4v5). The offset LSB follows IREF, so
       the generator must hold its current there.
   * - ISENSE
     - i_in/12 sourced by one M6 unit, for the modulator's zero-input rule;
       the benches hold it at 1.5 V
   * - TOS[4:0]
     - offset code, 5 V logic; the benches use 16 where they do not trim
   * - TGAIN[3:0]
     - gain code, 5 V logic; the benches use 8 where they do not trim
   * - VDD, VSS
     - 4.5 V to 5.5 V supply, substrate

The IREF figures are V(IREF) in the final sweep of bench ``cal`` at the
chosen codes, at the five corners (``signoff run signoff/sqrt_extractor.toml
--only spec`` on 38324e6 with a print of V(IREF) added to each point).

Layout
======

The bias block, the follower and ``lsb_ref`` stand in a column on the left,
and the core on the right. Every net between them runs in a channel of
metal 3 verticals. The core brings its ports out to its left edge on metal 4,
and each pin of the bias block and the follower is taken straight out of its
block, on its own layer or on metal 4, into the free space around it and then
on metal 4 to the channel. The offset DAC, its decoder and the gain DAC sit
over the reference and the core on bands of metal 4 tracks (Trims, section
Floorplan). Blocks are placed on a 1 um grid, so that their own snapping to
10 nm draws them as in their sample cells.

.. image:: ../build/pictures/sqrt_extractor.png

.. list-table:: Areas (``signoff run signoff/sqrt_extractor.toml``)
   :header-rows: 1

   * - Block
     - Area
     - Budget (the architecture, section Area)
   * - ``sqrt_core``
     - 9,893 um2
     - 14,000 um2
   * - follower with M5, compensation and R
     - 3,382 um2
     - 3,000 + 400 um2
   * - bias
     - 2,859 um2
     - 3,500 um2
   * - ``lsb_ref``, ``offset_dac`` and ``tos_decoder``
     - 12,090 um2
     - 9,000 um2
   * - ``gain_dac``
     - 2,110 um2
     - 2,500 um2
   * - ``sqrt_extractor`` (the locked row ``area``)
     - 39,557 um2
     - 40,000 um2

The follower is 4 % over its own share and within its share with R. The
offset DAC and its decoder take 8,378 um2 of their 9,000 um2, and the
reference, which the budget did not foresee, takes the rest of the overrun.
The extractor holds 1.1 % under the area row.

Results
=======

Every figure below is from ``signoff run signoff/sqrt_extractor.toml`` on the
extracted netlist with both trims, offset code 16 and gain code 8, with IREF
from the corner parameter ``iref``. The benches
``dc``, ``supply`` and ``compliance`` take one operating point for each input,
each solved by plain Newton from a start of the block's own solution at
vin = 2.5 V (Operating points of the extractor). One run of ``dc`` or
``supply`` now takes about 12 s of CPU against 41 to 46 s before, and
``compliance`` 7 s against 10 s.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_4v5
     - ss_5v5
     - ff_4v5
     - ff_5v5
   * - bandwidth (MHz)
     - at least 1
     - 7.40
     - 6.18
     - 6.17
     - 8.88
     - 8.82
   * - supply_current (uA)
     - at most 250
     - 205.4
     - 189.3
     - 191.4
     - 225.9
     - 226.0
   * - phase_margin (degrees)
     - at least 60
     - 72.8
     - 76.5
     - 77.9
     - 67.2
     - 67.9
   * - ideal_trim_error (%)
     - at most 1.5
     - 0.28
     - 0.39
     - 0.32
     - 0.36
     - 0.43
   * - psrr (dB, stretch)
     - none
     - 50.3
     - 80.2
     - 35.7
     - 64.4
     - 33.2
   * - output_compliance (%, stretch)
     - none
     - 3.06
     - 3.04
     - 2.85
     - 3.54
     - 3.40
   * - extractor_untrimmed_error (%, stretch)
     - none
     - 0.77
     - 7.6
     - 7.0
     - 8.5
     - 8.3

In 40 mismatch samples at tt the ideal-trim error (``ideal_trim_error_mc``)
reaches 0.80 % at worst, against 1.5 %. The untrimmed error at tt is small
because the codes the benches hold (16 and 8) sit near the middle of both
trims; at the other corners IREF, the resistor and the thresholds move it. The rest of the 2.5 % budget of the
transfer-error row is left for the DACs' quantisation.

The benches are checked against hand figures on the schematic at tt
(tests/test_extractor_benches.py). The supply at vin = 2.5 V is the core's
branches with IQ = 28 x IREF / 57 = 4.91 uA at gain code 8, plus IREF,
``lsb_ref``'s 18.33 uA (IREF / 6 in its LSB feed's diode and output and in its
bias feed's diode, 10 uA into the bias block and IREF / 3 into the gain DAC),
the bias block's own 9.75 uA, the OTA's 15 uA and I5's fixed 1.5 uA:
205.6 uA by hand against 205.4 uA in the extracted run. The output at 2.5 V
is sqrt(i_in * I4)/2 less I5's fixed part plus 16 offset units,
15.67 - 1.5 + 1.57 = 15.74 uA by hand, which the test holds within 3 %. The
stability and ac benches have their own checks (Follower).

The output's change over IOUT from 2.5 V to 3.5 V, 2.8 to 3.5 % of full scale,
is close to the 3.0 to 3.9 % at 50 uA that the plan gives for the core, since
M16 is not cascoded. It is why the modulator holds IOUT with an integrator
(Modulator requirements).
