======================
Offset DAC unit sizing
======================

The offset DAC sinks 31 equal nfet_g5v0d10v5 units from IOUT, each with its
own cascode and switch, and one unit carries the LSB of 0.0978 uA. The step
and range rows hold in the mismatch samples only if the current of one unit
has a sigma of 0.5 % or less. The kit's mismatch models vary only the
threshold (8.2 mV.um for this device), so the sigma of a unit's current is
about gm/ID times 8.2 mV.um over the root of its gate area, and a unit this
small must run at a low gm/ID with a long channel.

The nfet's model bins in our PDK install stop at L = 20.2 um. A single device
of W = 0.5 um runs at L = 19, 20 and 20.1 um, while L = 21, 40 and 76 um fail
in ngspice with "could not find a valid modelname". L = 20.2 um runs in plain
ngspice but fails with the benches' start-up (``ngbehavior=hsa``), so a long
unit is a series stack of devices of at most 20 um. The stack of four 0.5/19 devices that
stands in for a 0.5/76 unit is therefore a real stack, not only a model of
one.

The unit was sized by a mismatch run of the kit's models
(``python3 characterisation/dac_unit.py``, which writes the deck
``characterisation/dac_unit.sp`` and the table
``characterisation/dac_unit.toml``). For every candidate and corner it first
sweeps the gate of one unit without mismatch and takes the gate voltage that
gives 0.0978 uA, since the DAC's common gate comes from a diode that carries
the LSB. It then runs 400 units with mismatch on that gate voltage in one deck
(``.option seed=1``, one thread), each drain held at 1.0 V on its own source,
which stands for the cascode's source. gm/ID comes from the same sweep. All
runs are at 27 C.

.. list-table:: Unit current over 400 units a corner (sigma in % of the mean, predicted from gm/ID)
   :header-rows: 1

   * - Unit (W/L in um)
     - Gate area
     - Corner
     - VG
     - gm/ID
     - Sigma
     - Predicted
   * - 4 x 0.5/19
     - 38 um2
     - tt, ss, ff
     - 1.415, 1.476, 1.357 V
     - 3.23, 3.05, 3.39 /V
     - 0.496, 0.473, 0.519 %
     - 0.429, 0.406, 0.451 %
   * - 4 x 0.5/15
     - 30 um2
     - tt, ss, ff
     - 1.345, 1.403, 1.291 V
     - 3.63, 3.43, 3.81 /V
     - 0.623, 0.594, 0.651 %
     - 0.543, 0.514, 0.570 %
   * - 4 x 0.6/19
     - 45.6 um2
     - tt, ss, ff
     - 1.360, 1.411, 1.312 V
     - 3.57, 3.41, 3.71 /V
     - 0.496, 0.477, 0.514 %
     - 0.433, 0.414, 0.451 %
   * - 5 x 0.5/19 (chosen)
     - 47.5 um2
     - tt, ss, ff
     - 1.491, 1.557, 1.431 V
     - 2.88, 2.73, 3.03 /V
     - 0.407, 0.388, 0.425 %
     - 0.343, 0.325, 0.361 %

The planned 4 x 0.5/19 misses the limit at ff (0.519 %). A sigma from 400
samples is known to about 3.5 %, so that unit sits on the limit with no margin. A wider device
does not help, because gm/ID grows with W about as fast as the root of the
area. Only a longer channel lowers the sigma, so we chose five devices of
0.5/19, which reach 0.425 % at ff. The run sits 16 to 19 % above the estimate
from gm/ID at every point, which is close enough that the estimate is a
useful guide for the next size. A test checks each row of the table against
the estimate within a quarter, and repeats the tt run of the chosen unit.

The cascode must hold the chosen unit's drain at 1.0 V or more. Without
mismatch its current rises by only 0.08 % from 1.0 V to 1.5 V at ss, but it
falls by 1 % at 0.6 V, where the top device of the stack leaves saturation. Its
gate sits at up to 1.56 V at ss. The units are drawn by the current-unit array
primitive (Primitive library, Current-unit array), where 31 of them with
their dummies take 5,525 um2, so the offset DAC keeps about 3,500 um2 of its
9,000 um2 budget for the decoder, the switches and the cascodes.
