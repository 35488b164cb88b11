gm/ID tables
============

The sizing takes every transistor figure from tables of the four SKY130 core devices
nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. One table holds one device at one
process corner and one temperature, with VSB = 0, and is swept by a single batch ngspice
process that runs DC sweeps of VGS and VDS over every length and finger width at once.
``make tables`` builds them in build/tables, one make job a table.

The processes are those of the corners in the limits file, and the temperatures are every
temperature that the limits file names, in a corner or in a spec's temperature sweep. The
locked limits file gives the processes tt, ss, ff, sf and fs and the temperatures −20, 27
and 70 °C, so 60 tables are built. ``python3 -m novum.tables --limits
signoff/focv_asi.limits.toml stems`` lists them.

Each corner of the limits file is sized from the table of its own process at its own
temperature, for example ss from nfet_01v8_ss_-20C.npz. A table that is missing is an error,
and no table of a nearby temperature is taken in its place. The tables at process and
temperature pairs that no corner uses (tt at −20 °C, for instance) are read only by the tests.

Files
-----

A table is a NumPy archive named DEVICE_PROCESS_TEMPC.npz, with the temperature in °C written
as Python's ``:g`` format writes it (nfet_01v8_lvt_tt_27C.npz, pfet_01v8_ss_-20C.npz). A file
whose name and contents disagree is refused.

Every quantity is an array of shape (L, W, VGS, VDS) in that axis order.

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - contents
   * - ID
     - A
     - drain current, read at the source terminal
   * - GM
     - S
     - terminal transconductance, the central difference of ID between gates 1 mV above and below
   * - GDS
     - S
     - the model's gds
   * - GMB
     - S
     - the model's gmbs
   * - VTH
     - V
     - the model's vth
   * - CGG
     - F
     - the model's cgg plus its overlap terms cgso, cgdo and cgbo

The axes and the metadata are stored beside the arrays.

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - contents
   * - L
     - um
     - 0.15, 0.25, 0.35, 0.5, 1, 2, 4 and 8, from the device's shortest model length
   * - W
     - um
     - finger width, 0.42, 0.55, 0.75, 1, 1.5, 2, 3, 4 and 5
   * - VGS
     - V
     - 0 to 1.3 in steps of 25 mV (53 points)
   * - VDS
     - V
     - 0.05 to 1.3 in steps of 50 mV (26 points)
   * - axes
     -
     - the axis order, L W VGS VDS
   * - device, model
     -
     - device name and the kit's model name
   * - process
     -
     - model section of the kit's library
   * - temp
     - °C
     - simulation temperature
   * - VSB
     - V
     - 0
   * - nf
     -
     - 1, one finger
   * - units
     -
     - pairs of key and unit, as in these tables

PMOS values are magnitudes, so VGS and VDS of a pfet_01v8 table are source-to-gate and
source-to-drain voltages and every quantity is positive. The pfet_01v8_lvt tables start at
L = 0.35 um, because the model has no bin below it.

Terminal values
---------------

Every (L, W) point is its own instance with nf = 1, written by the kit module as xschem
netlists the kit symbol. It therefore carries the ad, as, pd, ps, nrd and nrs terms of its own
finger width and falls in its own model bin. The models are binned in width, so ID/W of one
finger depends on its width, most of all in weak inversion, and the width axis covers every
finger that the sizing draws.

ID is read at the source, because the drain terminal also carries the gmin that ngspice places
across the drain junction (1e-12 S, which gives 0.6 pA at VDS = 0.6 V, more than the channel
current of a long and narrow nfet_01v8_lvt at VGS = 0). GM is taken at the terminals from two
more instances of each point. The model's own gm leaves out the source resistance that nrs
sets, and at L = 0.15 um, W = 0.42 um and VGS = VDS = 1.2 V it reads more than 5 % above the
terminal figure.

At VDS = 0.05 V, where the sizing reads CGG, the sum agrees with the gate current of a 1 Hz AC
run within 0.5 % at the switch and overlap points of the tests, at tt and ff. In saturation at
VDS = 1.2 V it agrees as well or reads high, by less than 10 %.

Lookup
------

``novum.lookup.find(folder, device, process, temp)`` opens the table of a device at a process
and temperature and checks that its metadata match the name. Values are interpolated
multilinearly in log L, log W, VGS and VDS. A quantity that is positive over the interpolation
cell is interpolated in its logarithm, which follows the exponential weak-inversion current
between VGS steps. A point outside any axis is refused.

A pygmid-style lookup indexes its arrays by L, VGS, VDS and VSB and holds one width.
``Table.at_width(w)`` returns the arrays of one table width in that form: the axes under the
keys L, VGS, VDS and VSB (the single point 0 V), the width under W, and every quantity over
(L, VGS, VDS, VSB) under its own key, with the threshold under VT. Without the package, a table
reads as follows (W index 3 is 1 um)::

    import numpy
    with numpy.load("build/tables/nfet_01v8_lvt_ss_-20C.npz") as table:
        gm_id = table["GM"][:, 3] / table["ID"][:, 3]   # over L, VGS, VDS
        vgs = table["VGS"]

gm/ID against current density
-----------------------------

``make tables`` also draws gm/ID against ID/W of every device at the tt corner of the limits
file (27 °C), for a finger width of 1 um at VDS = 0.6 V, into build/tables/gmid_tt.png. The
copy below, doc/tables_gmid_tt.png, was generated by ``python3 -m novum.tables --limits
signoff/focv_asi.limits.toml plot --output doc/tables_gmid_tt.png`` at commit 28c99a2.

.. image:: tables_gmid_tt.png

The pfet_01v8 curve at L = 0.15 um falls and rises again with VGS, which is a property of the
model and is listed with the other model weaknesses in the kit module.

Accuracy
--------

The spot check (``make spot-check``) compares ID and GM at L = 1 um, W = 0.42, 1 and 5 um,
VGS = 0.5 V and VDS = 0.6 V with an operating point of the same instance line in ngspice, for
every device at tt (27 °C), ss (−20 °C) and ff (70 °C), within 1 %. It also checks one point
between table lengths and one between table widths of nfet_01v8_lvt at tt, and weak-inversion
gm/ID of nfet_01v8_lvt against 1/(n·UT) at all five corners within 5 %. In the run of ``make
-j2 all`` at commit 28c99a2, all 81 comparisons passed, and the grid points agreed
within 0.021 %.

The tests compare ID and GM at 12 grid points of the built nfet_01v8 tt table at −20 °C and
of the built pfet_01v8_lvt ss table at 70 °C, whose pairs no corner uses, with ngspice within
2 %. They also check that ID of the same points simulated at 27 °C lies more than 10 % away,
so that a table swept at the wrong temperature fails. With the tables and code of commit
28c99a2 the largest error was 0.017 %, and the 27 °C currents were up to 90 % (nfet_01v8) and
650 % (pfet_01v8_lvt) away.

Between grid points the interpolation was measured against direct operating points at the
geometric mid-points between table lengths (at W = 0.42, 1 and 5 um) and between table widths
(at the shortest length, 1 um and 4 um), with VGS = 0.2, 0.5 and 0.9 V and VDS = 0.6 V. The
runs were ``python3 -m novum.tables --limits signoff/focv_asi.limits.toml interpolation
--corner C`` for each corner at commit 28c99a2, so the tables checked were tt at 27 °C, ss, sf
and fs at −20 °C, and ff at 70 °C. The largest errors over the five corners are given in %,
with those at tt in parentheses.

.. list-table::
   :header-rows: 1

   * - device
     - ID/W between widths
     - gm/ID between widths
     - ID/W between lengths
     - gm/ID between lengths
   * - nfet_01v8_lvt
     - 3.6 (2.1)
     - 0.8 (0.5)
     - 45 (37)
     - 4.5 (3.6)
   * - pfet_01v8_lvt
     - 12 (2.0)
     - 1.3 (0.4)
     - 40 (29)
     - 5.5 (5.2)
   * - nfet_01v8
     - 19 (8.6)
     - 1.7 (1.1)
     - 420 (185)
     - 17 (12)
   * - pfet_01v8
     - 13 (5.2)
     - 1.5 (1.0)
     - 143 (67)
     - 20 (17)

The largest errors of ID/W are in weak inversion (VGS = 0.2 V), most of them between the two
narrowest widths or the two shortest lengths. Sizes are therefore chosen at table lengths.
The tables at process and temperature pairs that no corner uses were not measured between
grid points.

Build time
----------

``make benchmark`` builds every table and the plot from an empty build/benchmark/tables with
``BENCHMARK_JOBS`` make jobs (2 unless given) and prints one line from the tables' own logs.
The run ``taskset -c 2,3 make benchmark BENCHMARK_JOBS=2`` at commit 28c99a2 built the 60
tables in 566 s on two cores. Other processes were running on the same two cores during the
run (load average about 5 on the 8-core machine), so a single table took 7.9 s to 32.4 s, 1085 s
in all. The tables of that run were identical to those in build/tables that the spot check and the
interpolation runs read.
