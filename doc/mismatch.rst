Mismatch coefficients
=====================

The random mismatch of every core device (nfet_01v8, pfet_01v8, nfet_01v8_lvt and
pfet_01v8_lvt) is described by coefficients that ngspice measures on the kit's own mismatch
models. ``make mismatch`` writes them to build/tables/mismatch.json, and the sizing step and
``make test`` depend on that file.

Pair Monte Carlo
----------------

Each device is simulated in one ngspice process of its own, with one thread and its own run
folder (build/tables/work/mismatch_DEVICE). The deck loads the tt_mm section of the model
library at 27 C, where every instance draws its own threshold shift. The draws are fixed by
``.option seed`` in the deck, because rndseed in .spiceinit does not fix them (two runs of
one deck without it gave different currents). The seeds are 11, 12, 13 and 14 in the device
order above.

A deck holds 500 pairs at W 2 L 1 and 500 pairs at W 8 L 4 (um, nf 1). Every device has its
drain at 0.6 V and a common gate that is swept from 0 to 1.8 V (magnitudes) in 10 mV steps.
The current is read in a zero-volt source in series with each source terminal, because the
drain terminal also carries gmin.

Extraction and fit
------------------

For a pair whose devices differ by ΔVT and Δβ/β, the relative difference of the drain
currents at equal VGS is

.. math::

   \frac{\Delta I}{I} = \frac{\Delta\beta}{\beta} - \frac{g_m}{I_D}\,\Delta V_T

ΔI/I is read at two points of the sweep, where gm/ID of the geometric mean of all currents of
that size is nearest to 18 S/A and 5 S/A on the falling side of its peak. The two equations
give ΔVT and Δβ/β of every pair. A point whose gm/ID is more than 10 % from its target is
refused, and the build fails.

The coefficients follow the Pelgrom form for a pair:

.. math::

   \sigma(\Delta V_T) = \frac{A_{VT}}{\sqrt{WL}}, \qquad
   \sigma\left(\frac{\Delta\beta}{\beta}\right) = \frac{A_\beta}{\sqrt{WL}}

Each size gives an estimate of A² as σ²WL. The fit is the mean of these estimates, each
weighted by its degrees of freedom (pairs less one), and the correlation ρ of ΔVT and Δβ/β is
pooled in the same way. The offset of a pair at a given gm/ID then has the variance

.. math::

   \sigma^2(V_{OS}) = \frac{A_{VT}^2 + (A_\beta\, I_D/g_m)^2 - 2\rho\, A_{VT} A_\beta\, I_D/g_m}{WL}

which ``Coefficients.sigma_offset`` returns.

Coefficients
------------

The kit gives one threshold constant per device in the section "Matching constants" of the
global parameters of the SkyWater sky130 model library. It is the sigma of one device times
sqrt(WL), so the pair coefficient is sqrt(2) times the constant. These constants are held in
``MISMATCH_VTH0`` of the kit module, and the build fails when the kit's files give other
values. The models of the core devices vary only the threshold, so the kit has no A_β.

The table below was written by
``python3 -m novum.mismatch --limits signoff/focv_asi.limits.toml report`` from the
``make -j2 mismatch`` run at commit 2df34ae. The column kit is the kit's pair coefficient, and
ratio is A_VT over it.

.. list-table::
   :header-rows: 1

   * - device
     - A_VT (mV um)
     - kit (mV um)
     - ratio
     - A_beta (% um)
     - rho
   * - nfet_01v8
     - 5.13
     - 4.75
     - 1.080
     - 0.112
     - -0.99
   * - pfet_01v8
     - 8.08
     - 8.28
     - 0.976
     - 0.197
     - -0.98
   * - nfet_01v8_lvt
     - 7.70
     - 7.72
     - 0.998
     - 0.179
     - -0.99
   * - pfet_01v8_lvt
     - 15.20
     - 15.40
     - 0.987
     - 1.836
     - +0.99

The figures of each size are listed below. Ratio to kit is σ(ΔVT) over the kit's pair
coefficient at that area.

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - pairs
     - seed
     - sigma dVT (mV)
     - ratio to kit
     - sigma dbeta (%)
     - rho
     - VGS magnitude (V)
     - gm/ID (S/A)
   * - nfet_01v8
     - 2 / 1
     - 500
     - 11
     - 3.929
     - 1.171
     - 0.078
     - -1.00
     - 0.63 and 0.96
     - 18.3 and 5.0
   * - nfet_01v8
     - 8 / 4
     - 500
     - 11
     - 0.823
     - 0.981
     - 0.020
     - -1.00
     - 0.61 and 0.91
     - 18.0 and 5.1
   * - pfet_01v8
     - 2 / 1
     - 500
     - 12
     - 5.743
     - 0.981
     - 0.115
     - -0.98
     - 0.79 and 1.35
     - 18.1 and 5.1
   * - pfet_01v8
     - 8 / 4
     - 500
     - 12
     - 1.422
     - 0.971
     - 0.040
     - -1.00
     - 0.86 and 1.42
     - 18.0 and 5.0
   * - nfet_01v8_lvt
     - 2 / 1
     - 500
     - 13
     - 5.537
     - 1.015
     - 0.116
     - -0.99
     - 0.53 and 0.85
     - 18.2 and 5.1
   * - nfet_01v8_lvt
     - 8 / 4
     - 500
     - 13
     - 1.337
     - 0.980
     - 0.034
     - -1.00
     - 0.48 and 0.81
     - 18.4 and 5.1
   * - pfet_01v8_lvt
     - 2 / 1
     - 500
     - 14
     - 10.542
     - 0.968
     - 1.093
     - +1.00
     - 0.35 and 0.84
     - 18.0 and 5.0
   * - pfet_01v8_lvt
     - 8 / 4
     - 500
     - 14
     - 2.739
     - 1.006
     - 0.369
     - +1.00
     - 0.41 and 0.9
     - 18.1 and 5.0

Three results matter for sizing:

* nfet_01v8 multiplies its threshold draw by the width and length factors of its corner
  shift. These factors are 1.179 at W 2 L 1 and 1.004 at W 8 L 4, and the simulated ratios
  are 1.171 and 0.981. A_VT of nfet_01v8 is therefore a mean over the two areas, 8 % above the
  kit's constant. It understates devices smaller than W 2 L 1 and overstates large ones.
* The other three devices follow their kit constants within 3.2 % at both sizes, which is
  one standard error of a sigma from 500 pairs.
* Δβ/β is not an independent draw. It moves with ΔVT (\|ρ\| of at least 0.98), because a
  threshold shift in the models does not move the whole ID(VGS) curve sideways. The current
  changes by a different amount than gm/ID times the shift, and the extraction reads the
  difference as a change of the current factor. ρ is negative for nfet_01v8, pfet_01v8 and
  nfet_01v8_lvt, which raises their offset slightly in strong inversion, and positive for
  pfet_01v8_lvt, whose offset therefore falls from weak to strong inversion.

Check at a third size
---------------------

The coefficients are compared with a second simulation of a size that the fit did not use.
400 diode-connected pairs of W 4 L 2 (seed 101) are fed with equal currents, each device from
its own current source controlled by one common voltage, and the offset is the difference of
the two gate voltages. gm/ID is taken
from the gate voltages at ±2 % of the current. The simulated sigma must lie within three
standard errors of the prediction, where the standard error combines 1/sqrt(2(n−1)) of the
400 pairs and 1/sqrt(2d) of the fit's d = 998 degrees of freedom. This allows a ratio of
1 ± 0.126.

The figures below come from
``python3 -m novum.mismatch --limits signoff/focv_asi.limits.toml offset DEVICE 4 2 1e-8 1e-5``
at commit 2df34ae, which tests/test_mismatch.py repeats.

.. list-table::
   :header-rows: 1

   * - device
     - ID (A)
     - gm/ID (S/A)
     - σ simulated (mV)
     - σ predicted (mV)
     - ratio
   * - nfet_01v8
     - 1e-8
     - 25.4
     - 1.660
     - 1.828
     - 0.908
   * -
     - 1e-5
     - 9.8
     - 1.679
     - 1.852
     - 0.906
   * - pfet_01v8
     - 1e-8
     - 18.1
     - 2.773
     - 2.896
     - 0.958
   * -
     - 1e-5
     - 5.0
     - 2.867
     - 2.994
     - 0.958
   * - nfet_01v8_lvt
     - 1e-8
     - 29.0
     - 2.790
     - 2.743
     - 1.017
   * -
     - 1e-5
     - 9.5
     - 2.826
     - 2.788
     - 1.014
   * - pfet_01v8_lvt
     - 1e-8
     - 20.9
     - 5.126
     - 5.067
     - 1.012
   * -
     - 1e-5
     - 4.8
     - 3.962
     - 4.035
     - 0.982

Every ratio lies inside the band. nfet_01v8 reads lowest. Its geometric factor at W 4 L 2 is
1.057 against the fitted 1.080, which accounts for 2 % of the 9 % shortfall, and the rest is
within the scatter.

A smaller nfet_01v8 falls outside the band. At W 1 L 0.5 and 10 nA (gm/ID 24.3 S/A) the same
run gives 9.35 mV against 7.31 mV predicted, a ratio of 1.28, where the kit's factor is 1.506.
One Pelgrom coefficient cannot follow this factor. The case is kept in tests/test_mismatch.py
as the listed miss small_nfet_01v8_mismatch, and nfet_01v8 devices below W 2 L 1 need their
sigma from a simulation of their own size until the coefficients carry the factor.

Files and loader
----------------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - build/tables/mismatch/DEVICE.json
     - one device's record, its set-up and the seconds of its run
   * - build/tables/mismatch.json
     - the records of all four devices under one set-up, written by ``combine``

The combined file has the format name novum-mismatch-1 and holds the model section (tt_mm),
the temperature, VDS and the two gm/ID targets. Each device holds avt (V um), abeta (um,
because Δβ/β is a fraction), rho, nominal_avt (V um) and the figures of every size (W, L,
pairs, seed, sigma, mean and correlation of ΔVT and Δβ/β, and the VGS and gm/ID of the two
points).

``novum.mismatch.load(path)`` returns a dict from device name to ``Coefficients`` with the
fields avt, abeta, rho, nominal_avt and sizes, and the methods ``sigma_vt(w, l)``,
``sigma_beta(w, l)`` and ``sigma_offset(w, l, gm_id)``. It raises ``MismatchError`` for a
missing or unreadable file, another format, a missing device, and any number that is missing,
not finite, of the wrong sign or, for rho, outside −1 to 1.

Run time
--------

``make -j2 mismatch`` took 62 s on two cores (taskset -c 4,5) at commit 2df34ae. Each device
is one ngspice process of 21 s to 31 s that needs up to 1.7 GB of memory, so two jobs need
about 3.5 GB. ``make -j2 tables mismatch`` from an empty build/ took 180 s on the same cores
while other jobs loaded the machine. tests/test_mismatch.py takes about 55 s, most of it in
the four third-size runs and the seed check.
