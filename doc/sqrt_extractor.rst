==============================
Square-root extractor, whole
==============================

``sqrt_extractor`` is the first layout of the whole block: the bias block, the
follower with its resistor, and the current path around the quadratic cell,
inside one substrate ring. The follower forces VIN onto R = 50 kOhm, M5 draws
i_in = vin/R out of the PMOS diode M6 in ``sqrt_core``, and the block sinks

    iout = I16 - i_in/4 - I5

at IOUT. The bias block makes every current and cascode gate from the 10 uA that
IREF pushes into the block. The trims are not in yet, so the quarter-scale
current is a fixed 5 uA copy of IREF (IQ) and I5 carries its fixed 15.5 LSB
part from the bias block on top of the quarter-scale current. The untrimmed
output is therefore about 1.5 uA low, and the gain is the one the fixed IQ
gives. The blocks are described in their own documents (Follower, Bias block,
Current path around the quadratic cell).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VIN
     - sensor voltage, 0.1 V to 2.5 V, the follower's plus input
   * - IOUT
     - output, sinks iout; the benches hold it at 3.0 V
   * - IREF
     - 10 uA reference pushed into the block
   * - ISENSE
     - i_in/12 sourced by one M6 unit, for the modulator's zero-input rule;
       the benches hold it at 1.5 V
   * - VDD, VSS
     - 4.5 V to 5.5 V supply, substrate

TOS[4:0] and TGAIN[3:0] come with the trims.

Layout
======

The bias block and the follower stand in a column on the left, and the core on
the right. Every net between them runs in a channel of metal 3 verticals. The
core brings its ports out to its left edge on metal 4, and each pin of the left
column is taken straight out of its block, on its own layer or on metal 4,
into the free space around it and then on metal 4 to the channel. Blocks are
placed on a 1 um grid, so that their own snapping to 10 nm draws them as in
their sample cells. The space over the left column is free for the DACs.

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
     - 3,375 um2
     - 3,500 um2
   * - ``sqrt_extractor`` (the locked row ``area``)
     - 23,720 um2
     - 40,000 um2

The follower is 4 % over its own share and within its share with R.

Results
=======

Every figure below is from ``signoff run signoff/sqrt_extractor.toml`` on the
extracted netlist, with IREF from the corner parameter ``iref``. The benches
``dc``, ``supply`` and ``compliance`` take one operating point for each input,
and because the kit's res_xhigh_po can lead ngspice to a false solution, a point
counts only where node A follows vin within 0.1 V, trying the follower's four
solver settings in turn.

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
     - 7.52
     - 6.40
     - 6.36
     - 8.94
     - 8.84
   * - supply_current (uA)
     - at most 250
     - 187.0
     - 171.2
     - 172.5
     - 207.4
     - 207.1
   * - phase_margin (degrees)
     - at least 60
     - 72.7
     - 76.5
     - 77.7
     - 67.2
     - 67.8
   * - ideal_trim_error (%)
     - at most 1.5
     - 0.28
     - 0.40
     - 0.33
     - 0.36
     - 0.42
   * - psrr (dB, stretch)
     - none
     - 46.1
     - 63.9
     - 34.3
     - 60.2
     - 32.3
   * - output_compliance (%, stretch)
     - none
     - 3.08
     - 3.06
     - 2.88
     - 3.55
     - 3.42
   * - extractor_untrimmed_error (%, stretch)
     - none
     - 9.5
     - 16.6
     - 16.0
     - 7.2
     - 6.8

In 40 mismatch samples at tt the ideal-trim error (``ideal_trim_error_mc``)
reaches 0.64 % at worst, against 1.5 %. The rest of the 2.5 % budget of the
transfer-error row is left for the DACs' quantisation.

The benches are checked against hand figures on the schematic at tt
(tests/test_extractor_benches.py). The supply at vin = 2.5 V is the core's
branches with IQ = 5 uA (151.7 uA) plus IREF, the bias block's own 9.75 uA,
the OTA's 15 uA and I5's fixed 1.5 uA: 187.9 uA by hand against 187.0 uA. The
output at 2.5 V is sqrt(i_in * I4)/2 less I5's fixed part, 15.81 - 1.5 =
14.31 uA by hand against 14.32 uA. The stability and ac benches have their own
checks (Follower).

The output's change over IOUT from 2.5 V to 3.5 V, 2.9 to 3.6 % of full scale,
is close to the 3.0 to 3.9 % at 50 uA that the plan gives for the core, since
M16 is not cascoded. It is why the modulator holds IOUT with an integrator
(Modulator requirements).
