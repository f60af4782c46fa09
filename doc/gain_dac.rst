========
Gain DAC
========

The gain DAC makes the quarter-scale current IQ that sets I4 and with it the
extractor's gain. It is a pfet mirror of 54 equal units of 0.5/10 with their
gates on IG. Nineteen units are the diode, which the trims' reference feeds
with IREF / 3, so each unit carries IREF / 57 (0.1754 uA at 10 uA). Twenty
units always source into SG, and the code adds 1, 2, 4 and 8 more through a
pfet switch for each bit. A cascode of 4 fingers of 3/4 with its gate on VCP
takes SG to IQ, so

    IQ = (20 + TGAIN) * IREF / 57

which runs from 3.51 uA at code 0 to 6.14 uA at code 15. Each switch is a
pfet of 1/0.5 from its group's drain Bb to SG, and its gate NTGb comes from a
5 V inverter (``logic_inv``) on TGAINb, so a high bit turns its group on. An
off group's drain floats up to VDD and its units carry no current. The
netlist is ``gain_dac.netlist()``, and ``gain_dac.quarter(code)`` gives the
nominal IQ.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - TGAIN0 to TGAIN3
     - gain code, 5 V logic, TGAIN0 the least significant bit
   * - IG
     - the diode's drain and the units' gates, fed IREF / 3 by the trims'
       reference
   * - IQ
     - quarter-scale current, sourced into sqrt_core's IQ
   * - VCP
     - cascode gate, from the bias block
   * - VDD, VSS
     - supply; VSS serves the inverters only

Layout
======

All 54 units sit in one common-centroid array of 3 columns by 18 rows in one
n-well, drawn by ``mirror.draw_narrow`` (Primitive library, section Ratioed
mirror). A unit of 0.5/10 is 10.94 um wide and 1.5 um high. Each row ends in
a dummy at both sides with its gate and strips on VDD. The dummies are 1 um
long rather than 10 um. They give the end units the same neighbouring
diffusion and poly edges, and the array is 18 um narrower than with full
dummies. A tap bar crosses the
n-well between rows 8 and 9, and a second one between the array and the row
above, so that no device lies more than 15 um from a tap (8.66 um at most,
``make check-layout``).

The array is point symmetric about its centre, so the fixed part and every
bit group of even count have their centroid on the centre. GD (19) and GB0
(1) are both odd, and the array has no centre slot, so they share the pair of
slots next to the centre across the middle tap bar. GB0 is then 1.65 um above
the centre and GD 0.087 um below it, which is why the centroid check compares
GF and the bit groups with GD within 0.137 um and GB0 within 1.787 um (the
planned offset plus 0.05 um). The check reads, in the cell's own coordinates:

.. list-table::
   :header-rows: 1

   * - Device
     - Centroid
   * - GD
     - (20.550, 18.213) um
   * - GF, GB1, GB2, GB3
     - (20.550, 18.300) um
   * - GB0
     - (20.550, 19.950) um

The row over the array holds the cascode on the left and the four switches
on the right, in the same n-well. The inverters are the library's gates, each
with its own n-tap and substrate rings, in a row above the n-well. Switches 1
to 3 sit right under their inverter's output, and switch 0, which would land
on the cascode, is placed after it with a short jog on metal 4.

Each row of units carries its VDD rail on metal 2, tied to the n-well ring at
both ends. Every drain goes up to metal 3 and runs over its own unit to a
metal 4 vertical of its group over that column, and metal 3 in a gap between
rows joins the verticals of a group. The verticals of SG and of each bit group
rise out of the array to the cascode's sources and to the switches. The pins
are metal 3 at an edge: IG at the bottom, and TGAIN0 to TGAIN3, IQ, VCP, VDD
and VSS at the top.

The block measures 40.4 by 52.2 um, 2,110 um2 against its budget of 2,500 um2
(signoff's ``gain_dac.area_um2``). It passes drc, lvs and pex (``signoff run
signoff/sqrt_extractor.toml --only drc,lvs,pex``) and the mirror, logic and
ring checks of ``make check-layout``. The inverter row and its spacing to
the n-well take 10.6 um of the height.

Not done
========

* No bench runs the gain DAC yet, so its code steps and IQ over the corners
  are figures of the netlist only.
