Top level
=========

focv_mppt is not built yet. It will hold focv_bias, focv_divider, focv_sample_hold,
focv_comparator and the output switch inside one substrate ring. Two rules from the design
review (cases C1 and C2 of :doc:`design_review`) bind it before it is drawn.

Supply of the controller
------------------------

The controller must not be supplied from VPV while the output switch is closed. When the
switch closes, VPV falls towards VSTORE, which is the intended operating point of the cell but
leaves the comparator without headroom and lets the hold node discharge through the
transmission gate's n-well. The controller is therefore supplied from its own pin with a
reservoir capacitor, which is charged from VPV during sample and isolated before the output
switch closes. The top-level testbenches drive VPV from a PV-cell model, not from a fixed
source.

Reverse current in the dark
---------------------------

With the light off, VPV falls below VSTORE. A single pfet_01v8_lvt with its n-well at VPV then
conducts from VSTORE through its junction and, with its gate no higher than VPV, through its
channel. The output switch must block in this state: a second PMOS in series has its n-well
at VSTORE and its gate pulled to VSTORE whenever VPV is the lower of the two. A testbench
ramps VPV to 0 V with VSTORE charged and holds the reverse current to a limit.
