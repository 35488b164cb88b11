Top level
=========

focv_mppt is not built yet. It will hold focv_bias, focv_divider, focv_sample_hold,
focv_comparator and the output switch inside one substrate ring. Two rules from the design
review (cases C1 and C2 and findings R13 and R14 of :doc:`design_review`) bind it before it is
drawn.

Supply of the controller
------------------------

The controller is supplied from its own pin VDD, 1.15 V to 1.25 V, which the sensor node's rail
provides, and VPV feeds only the divider and the output switch. When the output switch
closes, VPV falls towards VSTORE, which is the intended operating point of the cell but would
leave a controller supplied from VPV without headroom for most of the charge-up. focv_bias and
focv_sample_hold are already supplied from VDD, and the sample testbench drives VDD from the
corner voltage. A start-up circuit that feeds VDD from VPV at a cold start is left to a later
release.

Reverse current in the dark
---------------------------

With the light off, VPV falls below VSTORE. A single pfet_01v8_lvt with its n-well at VPV then
conducts from VSTORE through its drain junction into whatever loads VPV. The output switch's
n-well is therefore taken to the higher of VPV and VSTORE by two cross-coupled pfet_01v8_lvt,
and its gate is pulled to that well node whenever the comparator's enable is low, so that the
switch blocks with VDD at 0 V as well. In regulation VPV − VSTORE is below the threshold of the
cross-coupled devices at ss, −20 °C, so a VDD-domain nfet_01v8 holds the gate of the VPV-side
well device at VSS during the enable and for a delay after it. A testbench ramps VPV to 0 V
with VSTORE at 0.87 V and holds the current out of VSTORE under 10 nA at tt and under 100 nA
at ff, 70 °C, with VDD present and at 0 V.
