Sizing equations
================

The relations of the sizing are in novum/equations.py, one function each, in SI units
unless the name says otherwise. Each block's size() in novum/cells chains them over the
corner tables, and the worst corner sets the size. This page gives each relation, its
inputs and the place where it is used.

Offset of a pair with a mirror load
-----------------------------------

A matched pair is described by Pelgrom's coefficients of the difference between its two
devices, avt (V·um) and abeta (um), the correlation rho of the threshold and current-factor
differences, and its gm/ID at the bias point. The pair balances at dVT − dβ/(gm/ID), and the
input sees that scaled by the device's gm over the input pair's gm. With g the device's
gm/ID and g1 the input pair's, each pair contributes a weight

    w = (g / g1)² · (avt² + (abeta / g)² − 2·rho·avt·abeta / g)

and the input-referred sigma of a differential pair (area A1) with a current-mirror load
(area A3) is σ² = w1/A1 + w3/A3 (pair_offset, offset_weight).

The least total area that meets a sigma budget σ is at Ai = √wi·(√w1 + √w3)/σ²
(offset_areas). When another constraint holds the mirror at or above a floor, the mirror
takes the floor and the pair takes the variance that is left.

.. list-table::
   :header-rows: 1

   * - input
     - source
   * - avt, abeta, rho
     - sizing.mismatch_coefficients(), the kit's nominal coefficients until the Monte Carlo
       file of novum.mismatch is built
   * - gm/ID of pair and mirror
     - the tables at tt, at the middle of the sample input range
   * - σ
     - the buffer's random-offset allocation, or the comparator's budget

The kit's nominal coefficients are read from its global model parameters. The models shift
the threshold of each device by sw_mm_vth0/√(W·L), so a pair differs by √2 times that
(7.72 mV·um for nfet_01v8_lvt, 15.40 mV·um for pfet_01v8_lvt). The oxide mismatch line of
the models is commented out, so the nominal abeta is zero.

Comparator offset budget
------------------------

The comparator_offset row takes \|mean\| + 3σ of 40 samples against 12 mV. The sizing aims
at 8 mV with 1 mV of systematic offset and sizes the random part for the lesser of the
2.3 mV allocation and (8 mV − 1 mV)/3 (comparator_sigma). comparator_areas gives the pair
and mirror areas for that sigma. The comparator cell is not drawn yet, so no block calls it.

Buffer pair and mirror
----------------------

focv_sample_hold sizes the buffer's nfet_01v8_lvt pair (L 8 um) and pfet_01v8_lvt mirror
(L 4 um) for a random offset of σ = 2.0 mV/3 = 0.667 mV, together with the bias resistor
that gives the pair its gm at the slowest corner. The mirror must also be wide enough that
its VSG leaves the pair 0.1 V of VDS with the input at 0.87 V at every corner, and this
floor is passed to offset_areas. A wider pair raises the floor, and the floor then narrows
the pair, so the two can alternate between rounds. Once a pair of widths returns, the
widths only grow, which leaves the offset a little under its allocation.

The second stage runs at the mirror's VSG for zero systematic offset. At L 1 um it needed
168 um beside the wide mirror, and its gate capacitance on the first-stage output left a
sample error of −7 mV at tt and +18 mV at ss on the schematic. It is therefore drawn at
L 0.5 um.

``python3 -m novum sizes`` on commit 56077c4 gave these sizes.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - pair
     - W 43.2 um, L 8 um, 9 fingers, gm/ID 26.6 S/A at tt
   * - mirror
     - W 150.35 um, L 4 um, 31 fingers, gm/ID 20.7 S/A at tt, headroom floor W 150.0 um
   * - second stage
     - W 26.7 um, L 0.5 um, 6 fingers, gm 19.1 uS against 16.0 uS needed
   * - predicted offset sigma
     - 0.641 mV, 58 % of the variance from the mirror
   * - bias resistor
     - 3.99 Mohm
   * - mirror pole
     - 0.23 MHz, below the loop's unity-gain frequency of 1.08 MHz

Output switch
-------------

The output switch is a pfet_01v8_lvt from VPV to VSTORE with its gate at VSS and its
n-well at VPV while it conducts. It conducts for a fraction of each clock period, so it
charges the storage capacitor C from 0 V to the end voltage within a time t when

    W = C / (f·t) · ∫ dv / J(v)

where J(v) is its current per um with VSTORE at v, taken from the table with VSG at the
corner's VPV and VSD at VPV − v (charge_width). sizing.charge_switch takes the end voltage
as 99 % of k·VPV and t as the 6 ms of the vmpp_settling row, sizes the width at each table
length for the slowest corner, and keeps the shortest length whose off-current at ff,
70 °C, with gate and well at VPV and all of VPV across it, is within the 0.2 uA
allocation. The output switch cell is not drawn yet, so no block calls it.

Bias resistor over temperature
------------------------------

A res_xhigh_po unit is a chain of head and body resistors, each with the kit's first- and
second-order temperature coefficients about its own tnom:

    R(T) = Σ Ri · (1 + tc1i·(T − tnomi) + tc2i·(T − tnomi)²)

(temperature_factor, resistance_at). ngspice drops the coefficients of the body, so a
simulated resistor keeps its value over temperature. focv_bias.resistor_factor gives the
resistor at a corner over its nominal value, from the corner's resistor level and, when
asked, the coefficients. bias_resistance gives the drawn resistor for a reference current
as (VDD − VGS of the diode)/(I·factor).

The sizing meets the pair gm at every corner both with and without the coefficients. With
them the factor is 1.29 at ss, −20 °C with high resistors and 0.77 at ff, 70 °C with low
resistors, and the reference at ss falls from 110.2 nA to 99.0 nA (commit 56077c4).

Results
-------

Random offset of the buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m novum offset --pv pv/asi.toml --limits signoff/focv_asi.limits.toml --samples 40
--jobs 2`` on commit 3f1fff1 puts focv_buffer in unity feedback with focv_bias at the tt_mm
library section, 27 °C, VDD 1.2 V and the input at 0.8 V, and runs one operating point for
each seed from 1 to 40. The seed is given as ``.option seed``, because ``set rndseed`` in
.spiceinit was found to give a new draw on every run of the same deck.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - mean
     - −0.249 mV
   * - sigma
     - 0.600 mV
   * - 3 sigma
     - 1.80 mV, against the 2.0 mV allocation
   * - predicted sigma
     - 0.641 mV, from the kit's nominal coefficients

Sample error on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic netlist of tb_sample from ``make netlists`` on commit 56077c4 was run at each
corner of the limits file, with the corner's models, temperature and VDD before it. Each
run gave the ten values of error_mv of the second input period.

.. list-table::
   :header-rows: 1

   * - corner
     - least (mV)
     - greatest (mV)
   * - tt
     - 0.107
     - 1.575
   * - ss
     - −3.849
     - −1.062
   * - ff
     - 0.221
     - 1.190
   * - sf
     - −0.288
     - 1.554
   * - fs
     - 0.338
     - 1.864

The RC-extracted cells of these sizes have not been signed off.
