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
     - high cuts the second stage during the sample phase; low keeps it on
   * - INP
     - input
     - VSAH, on the hold capacitor
   * - INN
     - input
     - VSTORE
   * - NBIAS
     - input
     - gate bias of the NMOS tails, from focv_bias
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
tail M5 is an nfet_01v8 copy of the bias diode (W 2 L 4) with its gate on NBIAS at all
times. The second stage is the pfet_01v8_lvt M6 on the mirror output n2 with the nfet_01v8
sink M7 (W 2 L 4), and I1 and the gate GE with the inverter GO form EN.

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
row. The sizing aims at |µ| + 3σ = 8 mV with 1 mV of systematic offset, so σ is the lesser
of 2.3 mV and (8 mV − 1 mV)/3. The areas come from ``eq.offset_areas`` with the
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
     - W 2.9 L 8
     - σ target 2.3 mV with the mirror on its floor (22.8 um² each)
   * - M3, M4
     - W 15.4 L 4, 4 fingers
     - headroom floor at sf, −20 °C, VDD 1.15 V (pair VDS 0.101 V)
   * - M5, M7
     - W 2 L 4
     - copies of the bias diode, 0.44 uA at tt for M5
   * - M6
     - L 1, width from ``eq.second_stage_width``
     - trips with n1 and n2 at the same voltage at tt

The pair runs at gm/ID of about 19 S/A. The predicted σ of pair and mirror together is
2.28 mV. The tail keeps 0.20 V (fs) to 0.28 V (ff) of VDS at an input of 0.73 V, taken from
tables at VSB = 0. ``python3 -m novum sizes`` prints these figures under focv_comparator.

Offset
------

The testbench tb_offset holds focv_bias beside focv_comparator with CLK low and PD_EN high, so
the comparator is in the hold phase past its blanking. INP is held at 0.8 V and INN is swept
from 0.76 V to 0.84 V in 1 mV steps, and then again in 0.1 mV steps from 2 mV below to 2 mV
above the crossing of the first sweep. The bench prints ``offset_mv``, the INN value at which
EN falls through VDD/2 in the second sweep, minus 0.8 V, in mV. The two sweeps take 122 points
in place of the 801 of one sweep in 0.1 mV steps; on the schematic cells at tt with seeds 1, 2
and 3 both forms gave the same figures (−0.05 mV, 1.95 mV and 1.15 mV), in 3.8 s to 4.2 s
against 6.0 s to 10.0 s a run. On the extracted cells the row's 40 samples in two sweeps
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

The same row gave 7.47 mV (mean −0.34 mV, σ 2.38 mV) on commit d8ec9a6, before commit 0c09dfc
drew the guard ring around the pair. A changed layout gives another extracted netlist, on which
the same seeds need not draw the same mismatch (equal seeds on the schematic and the extracted
netlist gave unrelated offsets, Comparator offset over 300 samples, section Reading); the two
figures differ by about what 40 samples allow. The sizing predicts a σ of 2.28 mV. Over 300
samples the extracted cells give σ 2.45 mV and |µ| + 3σ 7.48 mV, and the schematic cells σ 2.23
mV and 6.79 mV; the runs and their reading are in the chapter Comparator offset over 300
samples.

Kicks
-----

The testbench tb_kick holds focv_bias and focv_comparator with INP on a 1 pF capacitor set to
0.8 V by .ic. INN is 0.81 V through the sample phase and the start of the hold, so the second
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
cells and exits non-zero when a step is over its allocation. On commit f07d5a3 it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - falling edge (mV)
     - decision (mV)
     - rising edge (mV)
     - hold (mV)
   * - ss, −20 °C
     - −0.000
     - −0.279
     - +0.000
     - −0.279
   * - ff, 70 °C
     - +0.000
     - −0.408
     - +0.000
     - −0.408

The clock edges leave no step that the bench resolves, because no phase signal reaches the
first stage. The measurement itself is checked in tests/test_comparator.py with a 2 fF
capacitor from EN onto the hold node, which must add C·VDD/(1 pF + 2 fF) at the decision,
take it off at the rising edge and leave the falling edge alone.

With ``--cells DIR`` the bench takes focv_bias.spice and focv_comparator.spice from DIR in
place of the schematic cells, and fails when a netlist is missing, defines its cell more than
once or not at all, or has other ports or another port order. ``make kick-extracted`` runs
it on the RC-extracted netlists that ``signoff run`` leaves in build/signoff/focv_asi/netlists,
and .ci/run calls it after the sign-off. In ``.ci/run`` on a fresh clone of commit 7692dcf it
gave:

.. list-table::
   :header-rows: 1

   * - corner, extracted
     - falling edge (mV)
     - decision (mV)
     - rising edge (mV)
     - hold (mV)
   * - ss, −20 °C
     - +0.000
     - −0.282
     - +0.002
     - −0.282
   * - ff, 70 °C
     - +0.000
     - −0.412
     - +0.000
     - −0.412

Extraction adds 3 uV at the decision at ss and 4 uV at ff to the schematic figures, and
2 uV at the rising edge at ss.
