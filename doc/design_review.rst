Design review
=============

Before design work started, the plan was read in three passes for faults, which gave the
findings R1 to R10, and a second reading of the plan and the specification added the cases C1
and C2. Each is kept here with the test or run that covers it. "Not built yet" means that the part it concerns has no cell yet, and the
finding stands in signoff/pending until it has.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 27 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - comparator power-up kicks the hold node
     - high
     - hold_droop at ff, 70 C: restoring the comparator tail after the transmission gate
       has opened drew −4 mV to −15 mV from the floating 1 pF node
     - the comparator's input pair stays biased in both phases and only its later stages
       are powered down; the remaining kick has its own allocation, which sets the hold
       capacitor (comparator_kick in novum/cells/focv_sample_hold.py)
     - not built yet (comparator, kick testbench)
   * - R2
     - sign-off could not fit the CI time as planned
     - high
     - vmpp_settling alone was about 39 minutes at the planned step size
     - benches start near steady state and let ngspice choose its step between edges; CI
       step times are measured and kept in :doc:`ci`
     - CI wall time on this machine, in :doc:`ci`
   * - R3
     - comparator offset budget left out the mirror
     - high
     - comparator_offset at tt over 40 seeds, about 21 mV with a W 4 L 1 pfet_01v8_lvt
       mirror
     - pair and mirror sized together from measured mismatch coefficients, aiming at 8 mV
     - not built yet (comparator)
   * - R4
     - VSAH and sample-error budgets had no random term
     - medium
     - 300-sample VSAH run, 3 sigma about 16 mV
     - random allocations added; buffer pair and mirror to be sized for sigma at most
       0.7 mV, divider units of res_xhigh_po_1p41
     - not built yet (the buffer is sized for gm and headroom only; the random-offset
       sizing and the 300-sample run follow)
   * - R5
     - the width-from-ID fault could pass the prediction comparison
     - medium
     - tables swept at W = 1 um make ID and ID/W the same number
     - tables at a reference width of 5 um; gm and Cgg of every device compared
     - tables at W = 5 um (novum.tables); the fault and the comparison are not built yet
   * - R6
     - block testbenches need real bias and phases
     - medium
     - sample_error at ss, −20 C with high resistors: an ideal bias signs off about 1.35
       times the product's gm
     - every block derives its own phases from CLK, and every block testbench instantiates
       the real focv_bias
     - row sample_error on the extracted focv_sample_hold and focv_bias
   * - R7
     - the droop comparison could not be judged
     - medium
     - predicted droop over 3.3 us at ff, 70 C is about 9 uV
     - droop compared as a rate over a hold stretched to 1 ms
     - not built yet (prediction comparison)
   * - R8
     - a buffer output parked at VSS slews every sample
     - medium
     - at tt each sample started with about 2.5 us of recovery
     - the buffer output is held at VIN by a switch during hold (MKN and MKP in
       focv_sample_hold); with the tails cut, the second stage gate is pulled to VPV (M8
       in focv_buffer) so the output stage cannot fight that switch
     - row sample_error at every corner; the settling prediction is not built yet
   * - R9
     - pfet_01v8_lvt off-current breaks the supply budget at ff
     - medium
     - 185 nA per um at L = 0.35 um, about 6.3 uA in all
     - logic and delay pull-ups at L = 1 um; no pfet_01v8 conducts anywhere
     - novum/gates.py (LOGIC_P); row supply_current is not built yet
   * - R10
     - divider current predicted 29 % high at 0.35 um width
     - medium
     - effective width 0.271 um at w = 0.35 um, 516 kohm against 400 kohm
     - resistance computed from the model's own width, length and head terms
     - tests/test_kit.py (effective width and read-back against ngspice)
   * - C1
     - turning the output switch on collapses the controller's own supply
     - high
     - Voc 1.20 V, VSAH 0.80 V, VSTORE 0.79 V: the switch pulls VPV to about VSTORE, and
       the comparator, designed for at least 1.15 V, loses its headroom; every row fixes
       VPV at 1.15 V to 1.25 V, so none shows it
     - the controller must be supplied from its own pin with a reservoir capacitor,
       charged from VPV during sample and isolated before the output switch closes, and a
       top-level bench must drive VPV from a PV-cell model
     - not built yet (top level); listed as novum:miss:supply_collapse. One part was shown on
       the block that exists: focv_sample_hold at tt, in hold, with VPV pulled from 1.2 V to
       0.3 V for 2.4 us, lost 117 mV from VSAH through the transmission gate's PMOS junction
       (0.19 mV with VPV at 0.79 V).
   * - C2
     - the storage capacitor discharges through the output switch in the dark
     - high
     - VSTORE 0.8 V on 1 uF with the light off: VPV falls below VSTORE, the switch's
       junction to its n-well at VPV conducts and its gate can't be raised above VPV
     - a series PMOS with its n-well at VSTORE and its gate pulled to VSTORE whenever VPV
       is lower, and a bench that ramps VPV to 0 V with VSTORE charged and limits the
       reverse current
     - not built yet (output switch); listed as novum:miss:reverse_discharge

The plan's own closing checks (the divider fault moving VSAH by −27 mV to −29 mV, the
res_xhigh_po voltage and substrate coefficients, and the area estimate) are not repeated
here and were not rerun.
