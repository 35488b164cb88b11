Comparator
==========

focv_comparator compares the hold capacitor VSAH (INP) with the storage node VSTORE (INN)
and drives EN, which turns the output switch on. EN is held low during the sample phase and
for a blanking delay after CLK falls, and then follows INP > INN. The input pair stays
biased in both phases. Only the second stage is powered down, so the floating hold node
never supplies the pair's channel charge at a phase change.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD
     - supply
     - controller supply, 1.15 V to 1.25 V
   * - CLK
     - input
     - sample when high, hold when low
   * - PD_EN
     - input
     - high cuts the second stage during the sample phase; low keeps it on, and at ff,
       70 °C EN then toggles repeatedly as INN rises through the upper trip (section One
       decision per crossing)
   * - INP
     - input
     - VSAH, on the hold capacitor
   * - INN
     - input
     - VSTORE
   * - NBIAS
     - input
     - gate bias of the tail and the sink, from the comparator's own branch NCOMP of
       focv_bias
   * - EN
     - output
     - high turns the output switch on
   * - VSS
     - ground
     - ground and substrate

Circuit
-------

The nfet_01v8_lvt pair M1 and M2 (listed in ``PAIR`` of novum/cells/focv_comparator.py, so
that the layout can place its guard ring) works into the pfet_01v8_lvt mirror M3 and M4. The
tail M5 is five nfet_01v8 copies of the bias diode (W 1 L 4 each) with its gate on NBIAS at
all times; at the top level NBIAS is the branch NCOMP of focv_bias, which serves the
comparator alone. The second stage is the pfet_01v8_lvt M6 on the mirror output n2 with the
nfet_01v8 sink M7 (W 1.25 L 1), and I1 and the gate GE with the inverter GO form EN. MH,
MHH and MHL give the decision its hysteresis (section One decision per crossing).

INP is placed on the diode side of the mirror. The drain n1 of M1 then moves by only a few
millivolts at a decision, while n2 swings by about 0.8 V. With INP on the output side M2 was
driven into triode at each decision and drew 4.1 mV from the 1 pF node at ss, −20 °C.

The second stage is powered down in its drain. The series switch MS (nfet_01v8, gate on
awake) opens the sink path, and the pull-up M8 (pfet_01v8_lvt, L 1 um) holds the second
stage output at VDD, so the logic behind it never sees a floating input. M7 keeps its gate on
NBIAS. A transmission gate between NBIAS and the sink gate, as in the buffer, had to charge
the sink's gate from the bias line at every wake, which moved the pair's tail and kicked INP
by about 4 mV before it recovered. The pull-up acts on the second stage output rather than on
n2, so the first stage sees no clock edge at all.

Phase drivers
-------------

CLK passes through 15 inverters of 0.42 um width and 4 um length (D1 to D15, outputs c1 to
c15).

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - drives
   * - awake
     - not (PD_EN and (CLK or c5))
     - sink switch MS, pull-up M8
   * - EN
     - decided and not CLK and not c15
     - output switch

At the falling edge of CLK the second stage wakes five stages later, after the buffer tails
of focv_sample_hold have been cut two stages after the edge, and EN is released fifteen
stages after the edge. The ten stages between wake and release cover the fall of the second
stage output from VDD when INN is above INP. At the rising edge EN falls and the second stage
is cut at once, ahead of the buffer tails. With PD_EN low the second stage stays on and only
EN follows the clock.

Sizing
------

The pair and the mirror are sized together for the offset budget of the comparator_offset
row, whose limit the sizing reads from the limits file (12 mV). The sizing aims at
|µ| + 3σ = 8 mV with 1 mV of systematic offset, so σ is the lesser of 2.3 mV and
(8 mV − 1 mV)/3. The systematic part also holds half the hysteresis, since the offset bench
reads one trip, and the sizing stops when half the hysteresis exceeds it. The areas come from ``eq.offset_areas`` with the
nfet_01v8_lvt and pfet_01v8_lvt coefficients of the fixed-seed Monte Carlo
(build/tables/mismatch.json) and the gm/ID of each device at the middle of the input range
at tt.

The mirror is held at its headroom floor, the narrowest width whose VSG leaves the pair
0.1 V of VDS with INP at 0.87 V and VDD at 1.15 V, the lowest supply of the limits file, at
every corner. On the current tables this floor is wider than the free optimum, so the mirror
sits on it and the pair takes the rest of the variance. The widths are solved together,
because the mirror's gm/ID and floor follow the widths.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - set by
   * - M1, M2
     - W 2.8 L 8
     - σ target 2.3 mV with the mirror on its floor (22.3 um² each)
   * - M3, M4
     - W 15.52 L 4, 4 fingers
     - headroom floor at sf, −20 °C, VDD 1.15 V (pair VDS 0.104 V)
   * - M5
     - W 5 L 4, 5 fingers
     - five copies of the diode of the NCOMP branch, whose resistor (7.80 Mohm) gives
       0.4 uA to the tail at tt
   * - M7
     - W 1.25 L 1
     - the tail's W/L at a sixteenth of its gate area (section One decision per crossing);
       106 nA at tt
   * - M6
     - L 1, width from ``eq.second_stage_width``
     - trips with n1 and n2 at the same voltage at tt (W 0.77)
   * - MH
     - W 0.42 L 8
     - pfet_01v8_lvt on the mirror's gate, 3.5 nA at tt, 1.9 % of the pair's current
   * - MHH, MHL
     - W 0.42 L 1
     - steering switches, pfet_01v8_lvt

The pair runs at gm/ID of about 19.4 S/A and 195 nA a side. The predicted σ of pair and
mirror together is 2.30 mV. The tail keeps 0.21 V (fs) to 0.28 V (ff) of VDS at an input of
0.73 V, taken from tables at VSB = 0. ``python3 -m novum sizes`` prints these figures under focv_comparator.

Offset
------

The testbench tb_offset holds focv_bias beside focv_comparator with CLK low and PD_EN high, so
the comparator is in the hold phase past its blanking. INP is held at 0.8 V and INN is swept
from 0.76 V to 0.84 V in 1 mV steps, and then again in 0.1 mV steps from 5 mV below to 2 mV
above the crossing of the first sweep. The bench prints ``offset_mv``, the INN value at which
EN falls through VDD/2 in the second sweep, minus 0.8 V, in mV. The two sweeps take 152 points
in place of the 801 of one sweep in 0.1 mV steps. Before the hysteresis the second sweep
started 2 mV below (122 points); on the schematic cells at tt with seeds 1, 2 and 3 that form
and the single sweep gave the same figures (−0.05 mV, 1.95 mV and 1.15 mV), in 3.8 s to 4.2 s
against 6.0 s to 10.0 s a run. With the hysteresis, sample 22 of the row at tt found no
crossing in a second sweep from 2 mV below: its first point lay inside the hysteresis, where
the operating point may take the low decision, and EN then never fell. From 5 mV below, past
the hysteresis and a coarse step, only the high decision exists there. On the extracted cells the row's 40 samples in two sweeps
(commit 7692dcf, below) gave the same |µ| + 3σ, 8.4713 mV, as samples 1 to 40 of the one-sweep
run in Comparator offset over 300 samples, on commit 9a57fef, whose cells are the same.

The row's 40 fixed-seed samples at tt on the RC-extracted focv_comparator and focv_bias, from
``signoff run signoff/focv_asi.toml`` in ``.ci/run`` on a fresh clone of commit 7692dcf:

.. list-table::
   :header-rows: 1

   * - figure
     - extracted, tt, 40 samples
   * - mean
     - −0.37 mV
   * - σ
     - 2.70 mV
   * - \|µ\| + 3σ
     - 8.47 mV (limit 12 mV)

With the hysteresis, the short sink and the comparator's own bias branch, the sign-off run
on commit cc76ebf gave a mean of +1.05 mV, σ 2.41 mV and |µ| + 3σ 8.28 mV on the extracted
cells. The mean holds half the hysteresis (0.93 mV by the sizing), since the bench reads the
trip of a high decision.

The same row gave 7.47 mV (mean −0.34 mV, σ 2.38 mV) on commit d8ec9a6, before commit 0c09dfc
drew the guard ring around the pair. A changed layout gives another extracted netlist, on which
the same seeds need not draw the same mismatch (equal seeds on the schematic and the extracted
netlist gave unrelated offsets, Comparator offset over 300 samples, section Reading); the two
figures differ by about what 40 samples allow. The sizing predicts a σ of 2.28 mV. Over 300
samples the extracted cells give σ 2.45 mV and |µ| + 3σ 7.48 mV, and the schematic cells σ 2.23
mV and 6.79 mV; the runs and their reading are in the chapter Comparator offset over 300
samples.

One decision per crossing
-------------------------

In regulation VSTORE sits at the comparator's trip, so EN must change once for each crossing.
The testbench tb_edges holds focv_bias, focv_sample_hold and focv_comparator as in the top
level: VIN at 0.8 V, INP on VSAH, INN on VSTORE, PD_EN high. A dc sweep finds the trip with
CLK low, with VSAH tied to VIN through RFORCE, which is then opened; one clock period gives
the held VSAH. The sweep starts with the decision high and reads the trip where it falls;
each hold starts with the decision low and decides on the other trip, the hysteresis below
it, so VSTORE is centred on the swept trip less the sizing's hysteresis. VSTORE then ramps
2.5 mV up and 2.5 mV down at 0.05 mV/us (ten clock periods each way). The bench prints edges_up and edges_down, the
changes of the decided state over each ramp: in each hold, from the falling CLK edge to
20 ns before the rising one, the crossings of VDD/2 by EN less the decision of the hold
before, since EN starts every hold low. The state before the first hold is taken as high,
where the ramp starts, so a ramp that never crosses, or a swapped sense, counts other than
one. The rows enable_edges_up and enable_edges_down ask for exactly one at tt, ss and ff on
the RC-extracted cells. ``python3 -m novum edges --pv pv/asi.toml --limits
signoff/focv_asi.limits.toml`` runs the bench on the schematic cells, or with ``--cells DIR``
on other netlists. The count itself is tested on made-up EN waveforms in
tests/test_comparator.py (one crossing, none, two in one ramp in both orders, a glitch inside
a hold).

On commit a556776, with the tail and the sink on the bias line of the buffer, the schematic
cells gave 29 to 31 enable edges a crossing. The comparator's own branch NCOMP (section
Sizing) was not enough. With the sink still W 5 L 4, ``python3 -m novum edges`` on the
schematic cells gave:

.. list-table::
   :header-rows: 1

   * - cells
     - tt, up / down
     - ss, up / down
     - ff, up / down
   * - own branch, sink W 5 L 4, 2.5 mV ramp
     - 19 / 21
     - 11 / 13
     - 31 / 37
   * - sink W 1.25 L 1, no hysteresis, 2.5 mV ramp
     - 7 / 1
     - 3 / 1
     - 9 / 1
   * - sink W 1.25 L 1 with hysteresis, 5 mV ramp on the swept trip (commit 36cd5bb)
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - the same, 2.5 mV ramp on the trip of each hold (commit f5ba8cb)
     - 1 / 1
     - 1 / 1
     - 1 / 1

The first two rows are runs of the working tree before commit 36cd5bb, not kept as commits,
with the ramp centred on the swept trip.
At tt with the W 5 L 4 sink, NCOMP moved by about 18 mV at each EN edge and relaxed over
about 0.5 us, and VSAH − VSTORE swung by 1.2 mV, so EN toggled about every 0.9 us for the
whole hold. As the second stage output falls the sink leaves saturation, and the channel
charge that its gate gives back lands on NCOMP, moves the tail current and the pair's
source, and reaches the floating INP through the pair's gate-source capacitance, against the
decision. Two edits of the bench's deck at tt located it: with the sink's gate on an ideal
copy of NCOMP, and with 5 pF on NCOMP, each ramp gave one edge. The sink now has the tail's
W/L at L 1, a sixteenth of the gate area; NCOMP then moved by 2.7 mV and the input by
0.24 mV in the crossing hold at tt, still enough to toggle EN on the rising ramp.

The comparator therefore has hysteresis. MH, a pfet_01v8_lvt W 0.42 L 8 on the mirror's
gate, copies 1.9 % of the mirror current. While the decision is high, MHH (gate on the
second stage output) steers it into n2 and holds n2 up; while it is low, MHL (gate on
decided) steers it into n1, which lowers the mirrored current and holds n2 down. Each
decision then needs the steered current over the pair's gm to change, 3.5 nA over 3.8 uS at
tt, so the trips lie ``eq.hysteresis`` = 1.87 mV apart. The current follows the pair's, so
the width follows 2 × 1.9 % over the pair's gm/ID at every corner. A steered current taken
from NCOMP instead (four nfet_01v8 W 0.42 L 8 in series, with the W 5 L 4 sink) gave 3 / 1
edges at tt and ff, 1 / 1 at ss, on the 5 mV ramp. The hysteresis width is the sizing's
figure; no bench measures it, since a dc sweep down the input jumped to the other branch
at the fold and read the same trip as the sweep up.

Each hold starts with the second stage held high, that is with the decision low, so in
every hold EN goes high only once INN is 0.93 mV (at tt) below INP, and once high it falls
when INN passes 0.93 mV above INP. The offset bench sweeps INN up with EN high and reads the
second trip, so the offset row holds half the hysteresis, which the sizing keeps inside the
1 mV systematic part of the offset budget.

This holds with PD_EN high. With PD_EN low, or with CLK stopped low, the second stage stays
on. At ff, 70 °C a high decision then does not fall once as INN rises through the upper
trip, and EN toggles repeatedly within a hold, on the RC-extracted cells as well. One
decision per crossing fails there. With PD_EN high this needs INN to rise through the whole
hysteresis within one hold. The rows enable_edges_up and enable_edges_down are run with
PD_EN high.

On the RC-extracted cells both rows gave one edge each way at tt, ss and ff, in the
sign-off run on commit cc76ebf, whose bench is that of commit f5ba8cb, with the ramp centred
0.14 mV (tt), 0.79 mV (ss) and 1.84 mV (ff) below the input. The run on commit 36cd5bb,
with the 5 mV ramp on the swept trip, gave the same counts.

Kicks
-----

The testbench tb_kick holds focv_bias and focv_comparator with INP on the sized hold
capacitor (0.983 pF) set to 0.8 V by .ic; the comparator takes the NCOMP branch. INN is 0.81 V through the sample phase and the start of the hold, so the second
stage wakes towards EN low, and falls to 0.79 V in 100 ns starting 1.5 us after the falling
edge, so a decision happens in the hold. The steps are read 50 ns before each event and
50 ns before the next one (0.55 us after the rising edge for the last).

.. list-table::
   :header-rows: 1

   * - step
     - allocation
   * - falling edge, decision and rising edge, each
     - 0.5 mV
   * - falling edge plus decision (hold)
     - 0.5 mV

The hold sum is the comparator's kick term of the sample error, which also meets the 1.0 mV
term of the VSAH error. The decision falls inside the hold-droop window and is held against
its 0.5 mV. The bench also fails if EN rises above VDD/2 during the blanking or is not high
at the end of the hold. ``python3 -m novum kick --pv pv/asi.toml --limits
signoff/focv_asi.limits.toml`` runs it at ss, −20 °C and ff, 70 °C on the schematic-level
cells and exits non-zero when a step is over its allocation. The sizing runs the same bench
on the capacitor of each of its rounds, with the comparator's branch of focv_bias alone, and
``python3 -m novum sizes`` on commit 36cd5bb reports (kick_mv under focv_sample_hold):

.. list-table::
   :header-rows: 1

   * - corner
     - falling edge (mV)
     - decision (mV)
     - rising edge (mV)
     - hold (mV)
   * - ss, −20 °C
     - −0.000
     - −0.250
     - +0.000
     - −0.251
   * - ff, 70 °C
     - +0.000
     - −0.352
     - −0.001
     - −0.352

The clock edges leave no step that the bench resolves, because no phase signal reaches the
first stage. The measurement itself is checked in tests/test_comparator.py with a 2 fF
capacitor from EN onto the hold node, which must add C·VDD/(1 pF + 2 fF) at the decision,
take it off at the rising edge and leave the falling edge alone.

With ``--cells DIR`` the bench takes focv_bias.spice and focv_comparator.spice from DIR in
place of the schematic cells, and fails when a netlist is missing, defines its cell more than
once or not at all, or has other ports or another port order. ``make kick-extracted`` runs
it on the RC-extracted netlists that ``signoff run`` leaves in build/signoff/focv_asi/netlists,
and .ci/run calls it after the sign-off. On the extracted cells of the sign-off run on commit
cc76ebf it gave:

.. list-table::
   :header-rows: 1

   * - corner, extracted
     - falling edge (mV)
     - decision (mV)
     - rising edge (mV)
     - hold (mV)
   * - ss, −20 °C
     - −0.001
     - −0.267
     - +0.015
     - −0.268
   * - ff, 70 °C
     - +0.000
     - −0.358
     - −0.001
     - −0.357

Extraction adds 17 uV at the decision at ss and 6 uV at ff to the schematic figures, and
15 uV at the rising edge at ss.
