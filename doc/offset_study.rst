Comparator offset over 300 samples
==================================

The comparator_offset row holds |µ| + 3σ of the input offset of focv_comparator within
12 mV over 40 fixed-seed mismatch samples at tt. This report gives the same figure over 300
samples, run outside CI, on the RC-extracted cells and on the schematic cells.

Runs
----

.. list-table::
   :header-rows: 1

   * - cells
     - command
     - commit
   * - RC-extracted focv_comparator and focv_bias
     - ``signoff sim signoff/focv_asi.toml offset --samples 300 -j 6``
     - 9a57fef
   * - schematic focv_comparator and focv_bias
     - ``signoff sim signoff/focv_asi.toml offset --schematic --samples 300 -j 6``
     - 7692dcf

Both ran tb_offset at tt, 1.2 V and 27 °C with the kit's mismatch models, sample N with
``.option seed=N`` for N from 1 to 300. The layout and the schematic of both cells are the
same on the two commits; 7692dcf reads the trip point in two sweeps (1 mV steps, then
0.1 mV steps over 4 mV around the first crossing) where 9a57fef made one sweep in 0.1 mV
steps, and the two gave the same figures at seeds 1, 2 and 3 (Comparator, section
Offset).

|µ| + 3σ below is the row's figure as ``signoff sim`` printed it. The mean, σ (with n − 1),
the parts and the counts come from the ``offset_mv`` that each run printed, read with
``novum.spice.printed`` and ``novum.equations.sample_statistics``; over all 300 samples they
give the same |µ| + 3σ as signoff to the fourth decimal. The 95 % interval of σ takes the
chi-square quantiles with 299 degrees of freedom from the Wilson and Hilferty approximation.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - schematic
   * - mean
     - +0.12 mV
     - −0.09 mV
   * - σ
     - 2.45 mV
     - 2.23 mV
   * - σ, 95 % interval
     - 2.27 mV to 2.67 mV
     - 2.07 mV to 2.43 mV
   * - \|µ\| + 3σ (limit 12 mV)
     - 7.48 mV
     - 6.79 mV
   * - least and greatest sample
     - −5.45 mV, +8.05 mV
     - −6.45 mV, +7.05 mV
   * - samples beyond 2σ and 3σ of the mean (normal: 13.7 and 0.8)
     - 12 and 1
     - 16 and 3
   * - skew, excess kurtosis
     - +0.22, −0.29
     - −0.05, +0.54
   * - samples 1 to 40: mean, σ, \|µ\| + 3σ
     - −0.37 mV, 2.70 mV, 8.47 mV
     - +0.56 mV, 1.55 mV, 5.21 mV

Reading
-------

- Every one of the 300 samples in both runs lies inside ±12 mV, and |µ| + 3σ keeps 4.5 mV
  (extracted) and 5.2 mV (schematic) of margin to the limit.
- The sizing predicts σ = 2.28 mV for pair and mirror together (Comparator, section
  Sizing). The prediction lies inside the schematic interval and at the lower end of the
  extracted one.
- The extracted σ is 10 % above the schematic one. The ratio of the variances, 1.21, is
  under the 1.25 that two sets of 300 samples reach by chance one time in twenty, so these
  runs do not show that extraction adds random offset. The same seed does not draw the same
  mismatch in the two netlists, whose devices come in another order: the offsets of equal
  seeds have a correlation of 0.02.
- The mean stays within 0.12 mV of zero, far inside the 1 mV of systematic offset that the
  sizing allows.
- The extracted tails are those of a normal distribution within what 300 samples can show.
  The schematic run has 3 samples beyond 3σ where a normal distribution gives 0.8 (3 or more
  about one time in twenty) and an excess kurtosis of +0.54 against a standard error of about
  0.28, so its tails may be a little heavier than normal. The greatest samples lie 3.2σ from
  the mean in both runs.
- The first 40 samples, the row's set, give |µ| + 3σ of 8.47 mV on the extracted cells and
  5.21 mV on the schematic cells: the 40-sample σ alone moves by about ±11 % (one standard
  error) from draw to draw. A 40-sample figure above the sizing's aim of 8 mV, such as the
  8.47 mV here, does not by itself show that the sizing missed it: over 300 samples the same
  extracted cells give 7.48 mV.

Not run
-------

The 300 samples were run at tt only, as the row asks; no other corner was drawn with
mismatch. The kicks, the clocked behaviour and the supply range were not part of these runs.
