Divider
=======

focv_divider sets the tap VMPP to k·VPV. It is a chain of res_xhigh_po_1p41 units from VPV to
VSS, placed in one row in a common-centroid pattern with a dummy unit at each end. It is always
on and carries the PV cell's current to VSS in both phases. Its layout is drawn with the top
level, so the cell has a schematic, a symbol and a testbench but no layout script or GDS of its
own, and it is not in the sign-off library.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VPV
     - input
     - PV cell voltage, 1.15 V to 1.25 V while the output switch is open
   * - VMPP
     - output
     - divider tap, k·VPV
   * - VSS
     - inout
     - ground, and the substrate terminal of every unit

Circuit
-------

Every unit has the same length, so the ratio is set by counts alone. The upper leg (units RU1
and up) runs from VPV to VMPP and the lower leg (RL1 and up) from VMPP to VSS, each in the order
in which its units stand in the row. The two dummies RD1 and RD2 have both ends and their
substrate terminal on VSS, so they carry no current.

The row is mirror-symmetric about its centre, so both legs have their centroid there. Each half
interleaves the two legs as evenly as the counts allow, outward from the centre, and a leg with
an odd count takes the middle unit. Two odd legs cannot share a centre in one symmetric row, so
such a fraction is doubled (1/2 becomes 2 + 2 units).

.. list-table::
   :header-rows: 1

   * - configuration
     - k
     - lower : upper
     - row (A lower, B upper, D dummy)
   * - asi
     - 0.6666667
     - 16 : 8
     - DABAABAABAABAABAABAABAABAD
   * - csi
     - 0.76
     - 19 : 6
     - DABAAABAAABAAAAABAAABAAABAD

Sizing
------

The sizing (novum/cells/focv_divider.py, relations in novum/equations.py) takes three
allocations from the supply-current and VSAH error budgets:

.. list-table::
   :header-rows: 1

   * - allocation
     - value
     - use
   * - current
     - 0.5 uA
     - at the top of the VPV range (Voc plus its tolerance) at every corner
   * - mismatch
     - 1.5 mV
     - 3σ of the tap at the top of the VPV range
   * - pattern ratio error
     - 0.1 mV
     - share of the 1.0 mV divider-ratio allocation taken by the count fraction

The steps are:

1. The total resistance is the top of the VPV range over 0.5 uA, divided by the lowest ratio of
   a unit's resistance at a corner to its nominal value. The ratio includes the kit's
   temperature coefficients, so ff (low resistors, 70 °C) sets it at 0.766.
2. The body area S is the one whose 3σ tap error is 1.5 mV. A leg of body area S₁ varies by
   Aρ/√S₁, where Aρ is the kit's res_xhigh_po mismatch coefficient (0.0464 um, with the kit's
   mismatch factor), and with the legs at k and 1 − k of the area the tap varies by
   VPV·Aρ·√(k(1 − k)/S).
3. The counts are the fraction with the fewest units whose ratio lies within 0.1 mV / 1.25 V
   of k, repeated until no unit is longer than 100 um. A k that no fraction of 48 units or fewer
   reaches is refused (k = 0.7071 first comes within reach at 70/99).
4. The unit length is the longer of the lengths for the current and for the area, rounded up to
   10 nm, and the current at every corner is checked again at that length.

Unit resistances come from the model's own effective width and length and its head terms, as
read from the kit (see the read-back below). The sizing of this revision, ``python3 -m novum
sizes`` for asi and the same sizing with k = 0.76 in tests/test_divider.py for csi, gives:

.. list-table::
   :header-rows: 1

   * - figure
     - asi
     - csi
   * - units (with 2 dummies)
     - 24
     - 25
   * - unit length (um)
     - 92.04
     - 88.36
   * - unit resistance, nominal (kohm)
     - 136.0
     - 130.6
   * - total resistance, nominal (Mohm)
     - 3.264
     - 3.264
   * - highest current (uA), at ff, 1.25 V
     - 0.49997
     - 0.49995
   * - tap mismatch 3σ (mV)
     - 1.47
     - 1.33
   * - body area without dummies (um²)
     - 3115
     - 3115
   * - limited by
     - current
     - current

Note that ngspice drops the temperature coefficients of the res_xhigh_po body, so a simulation
at ff, 70 °C will show about 0.45 uA (1.25 V over 0.85 of the nominal resistance) where the
sizing, which keeps them, counts 0.5 uA.

Testbench
---------

tb_divider drives VPV with the PV cell's Voc and prints the tap error (VMPP − k·VPV) in uV and
the VPV current in nA from an operating point. It carries no model lines, which the run adds
for its corner. The tap error must stay within the count fraction's ratio error plus 0.1 mV,
the design review's figure for the voltage and substrate coefficients of long units, and the
current must agree with Voc over the units computed by hand from the model file to 0.1 %. The
testbench netlisted by xschem and simulated at tt, 27 °C with VPV at 1.2 V, with the deck of
test_tap_and_current_of_the_bench in tests/test_divider.py, gave:

.. list-table::
   :header-rows: 1

   * - configuration
     - tap error (uV)
     - current (nA)
   * - asi
     - +84.6
     - 367.76
   * - csi
     - +69.5
     - 367.74

The same deck with VPV at 1.25 V at each corner of the limits file
(test_tap_and_current_at_the_top_of_the_range_at_every_corner, asi) gave a tap error of
+91.8 uV at every corner and currents of 383.1 nA at tt, sf and fs, 333.1 nA at ss and
450.7 nA at ff.

The divider-current prediction (``python3 -m novum predictions ... divider_current``) compares
Voc over the divider resistance from the kit's model terms with the VPV current of the netlisted
schematic at tt. For asi it gave 367.6 nA predicted against 367.8 nA simulated, an error below
0.1 % against the 20 % tolerance.

Kit read-back
-------------

The resistor and MIM capacitor values that the sizing computes from the kit's model and
parameter files are compared with ngspice at each resistor and capacitor level of the kit, with
the tt models at 27 °C. The resistors are measured as 0.1 V over the branch current and the
capacitor as the capacitance of its element. ``python3 -m novum readback`` runs the comparison,
prints the table below and fails if any device is off by more than 1 %. This run gave:

.. list-table::
   :header-rows: 1

   * - level
     - device (w × l, um)
     - computed
     - simulated
     - difference
   * - nom
     - res_xhigh_po_0p35, 0.35 × 70
     - 516.103 kohm
     - 516.102 kohm
     - +0.0001 %
   * -
     - res_xhigh_po_1p41, 1.41 × 20
     - 29.5908 kohm
     - 29.5906 kohm
     - +0.0007 %
   * -
     - res_xhigh_po_1p41, 1.41 × 2
     - 3.00294 kohm
     - 3.00232 kohm
     - +0.0207 %
   * -
     - cap_mim_m3_1, 20 × 20
     - 812.045 fF
     - 812.045 fF
     - 0.0000 %
   * - high
     - res_xhigh_po_0p35, 0.35 × 70
     - 593.513 kohm
     - 593.512 kohm
     - +0.0001 %
   * -
     - res_xhigh_po_1p41, 1.41 × 20
     - 34.0261 kohm
     - 34.0258 kohm
     - +0.0007 %
   * -
     - res_xhigh_po_1p41, 1.41 × 2
     - 3.44998 kohm
     - 3.44927 kohm
     - +0.0207 %
   * -
     - cap_mim_m3_1, 20 × 20
     - 913.988 fF
     - 913.988 fF
     - 0.0000 %
   * - low
     - res_xhigh_po_0p35, 0.35 × 70
     - 438.693 kohm
     - 438.693 kohm
     - 0.0000 %
   * -
     - res_xhigh_po_1p41, 1.41 × 20
     - 25.1556 kohm
     - 25.1554 kohm
     - +0.0007 %
   * -
     - res_xhigh_po_1p41, 1.41 × 2
     - 2.55591 kohm
     - 2.55538 kohm
     - +0.0208 %
   * -
     - cap_mim_m3_1, 20 × 20
     - 715.921 fF
     - 715.921 fF
     - 0.0000 %

The 0.35 um unit is 516 kohm where its sheet resistance alone gives 400 kohm, because its
effective width is 0.271 um (finding R10 of the design review). tests/test_kit.py recomputes
each device with one term wrong (sheet resistance only, the width term of the wrong sign, the
body doubled or halved, one head instead of two, the MIM width term of the wrong sign, the MIM
density doubled or halved) and requires each to fail the 1 % check against the simulated
value. The heads are 0.04 % of the 0.35 × 70 unit and 0.46 % of the 1.41 × 20 unit, so a lost
head shows only on the 1.41 × 2 unit, where the heads are about 5 %. The simulated values must
also rise from low to nom to high for every device.

Limits of the present cell
--------------------------

The tap error is simulated for csi at tt and 1.2 V only. It is 92 uV of the 100 uV that the
testbench allows at 1.25 V, so little room is left for the voltage and substrate coefficients.
The mismatch figure is the sizing's estimate, because the 300-sample run has not been made.
