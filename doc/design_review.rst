Design review
=============

Before design work started, the plan was read in three passes for faults, which gave the
findings R1 to R10. A second reading of the plan and the specification added the cases C1 and
C2, and the change of the top level that followed them (the controller on its own supply pin
VDD, an output switch that blocks in both directions, the real comparator in the sample
testbench) was read once more for faults, which gave R11 to R15. Each is kept here with the
test or run that covers it. "Not built yet" means that the part it concerns has no cell or
testbench yet, and the finding stands in signoff/pending until it has.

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
       are powered down; the remaining kick has its own allocation, against which the
       hold capacitor is checked with the kick simulated on it (hold_kicks in
       novum/cells/focv_comparator.py)
     - tb_kick at ss and ff on the hold capacitor that the sizing sets from it
       (``python3 -m novum kick`` on the schematic cells, ``make kick-extracted`` on the
       extracted cells in .ci/run, figures in :doc:`comparator`, section Kicks), and
       focv_comparator on VSAH in tb_sample (row sample_error, :doc:`signoff_results`); the
       row hold_droop waits for focv_mppt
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
     - mismatch coefficients from a fixed-seed Monte Carlo of pairs at two sizes
       (novum/mismatch.py, :doc:`mismatch`), checked at a third size in
       tests/test_mismatch.py; comparator_areas in novum/equations.py sizes focv_comparator;
       row comparator_offset over 40 fixed seeds at tt on the extracted cells
       (:doc:`signoff_results`); the 300-sample run is not made yet
   * - R4
     - VSAH and sample-error budgets had no random term
     - medium
     - 300-sample VSAH run, 3 sigma about 16 mV
     - random allocations added; buffer pair and mirror to be sized for sigma at most
       0.7 mV, divider units of res_xhigh_po_1p41
     - the sizing reports the buffer's random offset, and ``python3 -m novum offset``
       measures it over 40 seeds; the allocation is not met and stays listed as
       novum:miss:buffer_random_offset with three attempts in :doc:`equations`; divider
       units of res_xhigh_po_1p41 (:doc:`divider`); the 300-sample runs are not made yet
   * - R5
     - the width-from-ID fault could pass the prediction comparison
     - medium
     - tables swept at W = 1 um make ID and ID/W the same number
     - tables at a reference width of 5 um; gm and Cgg of every device compared
     - tables at widths from 0.42 um to 5 um (:doc:`tables`); the prediction comparison
       (:doc:`predictions`) and the fault width_from_id in signoff/focv_asi.toml, which
       must fail it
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
     - the droop rate over a hold stretched to 1 ms at ff, 70 C in the prediction comparison
       (:doc:`predictions`); the simulated rate is mostly the gmin of ngspice across the
       junctions, and the channel term stays listed as novum:miss:droop_channel
   * - R8
     - a buffer output parked at VSS slews every sample
     - medium
     - at tt each sample started with about 2.5 us of recovery
     - the buffer output is held at VIN by a switch during hold (MKN and MKP in
       focv_sample_hold); with the tails cut, the second stage gate is pulled to VDD (M8
       in focv_buffer) so the output stage cannot fight that switch
     - row sample_error at every corner; the settling prediction from the parked state in the
       prediction comparison (:doc:`predictions`)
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
     - the kit read-back of 0.35 um and 1.41 um units and a 20 x 20 um MIM capacitor at
       nominal, high and low (``python3 -m novum readback``, :doc:`divider`); the
       divider-current prediction (:doc:`predictions`)
   * - C1
     - turning the output switch on collapses the controller's own supply
     - high
     - Voc 1.20 V, VSAH 0.80 V, VSTORE 0.79 V: the switch pulls VPV to about VSTORE, and
       the comparator, designed for at least 1.15 V, loses its headroom; every row fixes
       VPV at 1.15 V to 1.25 V, so none shows it
     - the controller is supplied from its own pin VDD, from the sensor node's rail, and VPV
       feeds only the divider and the output switch; the PV-cell study drives the top from a
       single-diode cell model outside CI
     - focv_bias and focv_sample_hold are supplied from VDD, and tb_sample drives VDD from the
       corner voltage; the top level and the PV-cell study are not built yet, so the case
       stays listed as novum:miss:supply_collapse. Before the supply pin, one part was shown
       on focv_sample_hold at tt, in hold, with its supply pulled from 1.2 V to 0.3 V for
       2.4 us: VSAH lost 117 mV through the transmission gate's PMOS junction (0.19 mV at
       0.79 V).
   * - C2
     - the storage capacitor discharges through the output switch in the dark
     - high
     - VSTORE 0.8 V on 1 uF with the light off: VPV falls below VSTORE, the switch's
       junction to its n-well at VPV conducts and its gate can't be raised above VPV
     - the output switch's n-well is taken to the higher of VPV and VSTORE by two
       cross-coupled pfet_01v8_lvt and its gate is pulled to that well node while the
       comparator's enable is low; a testbench ramps VPV to 0 V with VSTORE at 0.87 V and
       holds the current out of VSTORE under 10 nA at tt and 100 nA at ff, 70 C
     - not built yet (output switch); listed as novum:miss:reverse_discharge

   * - R11
     - input stages run out of headroom at VDD 1.15 V
     - high
     - sf, −20 C, VDD 1.15 V, VPV 1.25 V puts VMPP at 0.833 V; a W 4 L 8 pfet_01v8_lvt mirror
       in strong inversion (VSG 0.81 V) gave −99 mV of follower error at 0.833 V, and a
       W 100 L 5 mirror in weak inversion −0.2 mV
     - the headroom constraint is held at the slowest corner and the lowest VDD before the
       offset sizing; a wide mirror in weak inversion; own rows with VDD and VPV apart
     - the buffer's mirror width step in novum/cells/focv_sample_hold.py (the pair keeps
       0.1 V of VDS with the input at 0.87 V at every corner, VDD at the corner's supply) and
       row sample_error at sf; the own rows with VDD and VPV apart are not built yet (top
       level)
   * - R12
     - the sample-error budget had no kick term
     - medium
     - once the sample testbench holds the comparator, every kick of the hold is in the figure;
       a 0.5 mV kick left 0.2 mV of margin and 1.0 mV failed by 0.3 mV
     - a kick term of 0.5 mV, paid for by a tracking lag of 0.8 mV and a smaller margin
     - the kick allocation (``KICK`` in novum/cells/focv_sample_hold.py), which sizes the
       hold capacitor from the comparator's kick simulated on it, held by tb_kick
       (``make kick-extracted``), and focv_comparator on VSAH in tb_sample (row sample_error
       at five corners on the extracted cells, :doc:`signoff_results`); the sizing still
       gives the tracking lag 1.0 mV, not the 0.8 mV of the fix, which the budget's 0.7 mV
       of margin covers
   * - R13
     - the output switch turns off from a floating n-well
     - high
     - ss, −20 C, 43/1 um switch: in regulation VPV − VSTORE is 0.28 V (csi) to 0.38 V (asi),
       below the cross-coupled devices' threshold; the well fell to 0.54 V and 152 uA still
       flowed 1 us after the disable
     - a VDD-domain nfet_01v8 holds the gate of the VPV-side well device at VSS during the
       enable and for a delay after it
     - not built yet (output switch, switch turn-off testbench at ss, −20 C for both
       configurations)
   * - R14
     - a divider on VSTORE for the csi comparator drains the store
     - high
     - reverse-current testbench, csi, tt: a resistive divider on VSTORE at the main
       divider's 2.4 Mohm draws 0.36 uA, 36 times the 10 nA limit; 87 Mohm would need
       82,000 um²
     - the csi buffer and comparator take a folded first stage, and VSTORE has no divider
     - not built yet (csi configuration, reverse-current testbench)
   * - R15
     - the CI budget left out the PV-cell testbench
     - medium
     - its charge-up needs 1,200 to 6,500 clock periods of the extracted top besides the
       settling runs' 3,000, which leaves about 0.38 s a period for two cores and 60 minutes
     - the PV-cell study runs outside CI, and the cost per clock period is measured on the
       schematic and the extracted top before the settling runs are fixed
     - not built yet (top level, PV-cell study); the CI time so far is kept in :doc:`ci`

The plan's own closing checks (the divider fault moving VSAH by −27 mV to −29 mV, the
res_xhigh_po voltage and substrate coefficients, and the area estimate) are not repeated
here and were not rerun.

Buffer first stage biased in the hold
-------------------------------------

Sizing the buffer's pair and mirror for the random-offset allocation failed sample_error
(:doc:`equations`). One remedy changes the phase order: the first stage's tail stays on in the
hold and only the second stage is cut. Before it was built, the change was read for faults
against the requirements and the plan, and each finding was settled with short ngspice runs
on copies of the schematic and extracted netlists (scratch decks, not part of the project). The change was not kept, so no finding below is covered by a test or run of
the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 27 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R16
     - the wake-up step still rings through the sample phase
     - high
     - the loop had 22° to 28° of phase margin at every corner with the offset-sized pair
       and mirror; RC-extracted cells at sf, −20 C, 1.15 V gave −5.13 mV of sample error,
       and with focv_divider driving VIN at sf, VPV 1.25 V, VSAH was 17.5 mV below k·VPV
     - a 400 kohm nulling resistor in series with CC (68° to 73°); extracted cells then gave
       −1.24 mV to +0.56 mV at sf and −1.27 mV to +0.64 mV at ss
     - the nulling resistor is built on the gm-sized buffer (``make margin`` in .ci/run, 77°
       to 104° at five corners, :doc:`sample_hold`, section Phase margin); with the
       offset-sized pair and mirror (attempt 4, :doc:`equations`) the loop had −11° to +1°,
       because the matching second stage put the output pole under the crossing as well, so
       the offset stays listed under novum:miss:buffer_random_offset
   * - R17
     - the Miller capacitor's charge is pushed into the divider tap at every hold
     - medium
     - M8 lifts n2 by about 0.5 V, CC couples it onto bout and the park switch passes it
       into VIN through the divider's 0.72 Mohm; at sf, VPV 1.25 V, VIN rose 170 mV and was
       still 10.7 mV off at the end of the hold
     - M6 gets its own gate node, pulled to VDD in the hold, and n2 is clamped to n1
     - replaced by the fix of R21
   * - R18
     - the second stage's off-current flows into VIN in the hold at ff
     - medium
     - M6 at W 24.24 L 0.5 leaked 112 nA to 131 nA into bout at ff, 70 C, which the park
       switch passes to the tap; about 0.13 uA past the 0.15 uA leakage allocation
     - M6 at L 1 (27 nA) or a series drain switch, counted in the leakage allocation
     - M6 is drawn at L 2 um (W 44 um); the wake-up bench (``python3 -m novum wake``, in
       .ci/run) still read VIN 7.19 mV high at the end of the hold at ff with focv_divider
       on it (schematic cells of commit 10051c1), against 0.5 mV, which stands under
       novum:miss:wake_excursion
   * - R19
     - power_down_saving loses margin
     - low
     - the first stage's current in the hold moves the ratio from 0.70–0.72 to 0.73–0.76,
       above 0.8 at ff if the comparator's later stages draw under 0.31 uA
     - the budget splits the buffer into a first stage that is always on and a second stage
       of the sample phase
     - not built yet (row power_down_saving needs the top level)
   * - R20
     - the block testbench cannot see the divider's loading
     - low
     - tb_sample drives VIN from an ideal source, so R16 to R18 appear only with the divider;
       sf with the change gave −2.27 mV in tb_sample and −17.5 mV with the divider
     - a block run with focv_divider on VIN at the VDD and VPV points apart until focv_mppt
       exists
     - the wake-up bench (novum/wake.py, ``python3 -m novum wake`` on the schematic cells in
       .ci/run) runs focv_divider on VIN at the five corners and at sf and ss with VDD and VPV
       apart, and compares VSAH at the end of each hold with an unloaded copy of the
       divider; figures in :doc:`sample_hold`, section Wake-up with the divider


Third review round
------------------

After the comparator and the sample-and-hold were signed off, the plan was changed again (a
nulling resistor in the buffer's Miller branch, the comparator sized before the
sample-and-hold, the project's rows with VDD and VPV apart as sign-off rows, a
cycle-averaged settling estimate). The change was read against the requirements, and the
signed-off cells were measured with separate decks at the same time, which gave R21 to R25.
R21, R22, R24 and R25 concern the cells built here; R23 concerns the top level, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 27 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R21
     - clamping the first stage's output does not keep the Miller charge out of the
       divider tap
     - high
     - sf, −20 C, VDD 1.15 V: once the tail is cut the first stage's other drain rises
       from 0.531 V to 0.774 V over the hold, and about 6 mV reaches VIN through 0.53 pF and
       the tap's 0.73 Mohm
     - the Miller branch is opened from the buffer output by a switch in the hold; the kick
       testbench reads VIN at the end of the hold with the real divider
     - the switch MM opens the Miller branch before M8 lifts n2 and closes it before the
       park is released (phase check, ``python3 -m novum phases`` and tests/test_phases.py);
       the wake-up bench reads VIN over the hold and at its end with focv_divider on it, at
       sf with VDD 1.15 V and VPV 1.25 V among its points; the excursions are still past the
       plan's 0.5 mV (novum:miss:wake_excursion, :doc:`sample_hold`, section Wake-up with
       the divider)
   * - R22
     - a switch in series with the second stage's gate adds a pole under the unity-gain
       frequency
     - high
     - 1.40 Mohm at ss, −20 C with 0.23 pF of gate: a pole at 0.49 MHz against 1.08 MHz
     - no switch in series with the gate; the Miller branch switch is counted in the
       nulling resistance and kept under a tenth of it
     - no switch in the gate path; the nulling resistance counts the switch's on-resistance,
       which the sizing keeps under a tenth of it at every corner (18.99 kohm at sf against
       228.5 kohm) and tests/test_sample_hold.py checks
   * - R23
     - the cycle-averaged settling estimate is biased at its top level
     - medium
     - ss, −20 C, 43/1 um switch: 6.76 ms by interpolation against 5.76 ms by direct
       integration (+17 %)
     - the VSTORE where the charge per period falls to zero is found first and never
       interpolated across; full transients at tt and ss check the estimate
     - not built yet (top level, vmpp_settling)
   * - R24
     - the comparator's enable chatters at its trip
     - high
     - schematic cells, 0.05 mV/us ramp through the trip: 29 to 31 enable edges, NBIAS
       moving about 6 mV at each edge
     - the comparator's own branch of focv_bias, with hysteresis where that is not enough;
       a ramp testbench counts the edges at tt, ss and ff on the extracted cells
     - tb_edges and the rows enable_edges_up and enable_edges_down (:doc:`comparator`,
       section One decision per crossing). The own branch NCOMP alone still gave 11 to 37
       edges on the schematic cells; the sink's gate charge was the path, so the sink is now
       an L 1 device, and the decision has 1.87 mV of hysteresis. On the extracted cells both rows gave one edge each way at tt, ss and ff (sign-off
       runs on commits 36cd5bb and cc76ebf).
   * - R25
     - the real comparator does not make the one-tenth hold capacitor fail sample_error
     - medium
     - extracted cells, ff, 70 C, hold capacitor at one tenth: +2.42 mV to +3.26 mV with
       focv_comparator on VSAH; the real pair's kick is negative and cancels part of the
       injection
     - the capacitor from its allocations alone, with the comparator's measured kick and an
       injection model with the charge split over the gate edge; sample_error measured over
       a sweep of the capacitor down to one tenth; the fault is never caught by resizing
     - the kick simulated on the capacitor in the sizing, tb_sample with focv_comparator,
       the injection against the simulated step at 0.73 V, 0.8 V and 0.87 V
       (:doc:`predictions`, section Injection), the sweep of ``make hold-sweep`` and the
       fault hold_cap_tenth (:doc:`sample_hold`). The edge proved short against the switch's
       time constant, so each side keeps half; the step at one tenth grew 9.4 to 9.6 times
       on the schematic cells at tt. On the extracted cells the fault gave +3.10 mV at ff (sign-off run on commit
       36cd5bb), so it is not caught and stays in signoff/pending; the sweep gave +0.77 mV at
       the sized 0.983 pF and +1.79 mV at a tenth with the drawn capacitor's parasitics.
   * - R26
     - EN toggles within a hold with PD_EN low
     - medium
     - ff, 70 C, RC-extracted cells: 10 EN rises in one hold, 1 with PD_EN high
     - documented, circuit unchanged
     - :doc:`comparator`, section One decision per crossing; no bench
