Prediction comparison
=====================

The sizing of the asi configuration is compared with ngspice on the xschem netlists of
focv_bias and focv_sample_hold, drawn from the same sizes. Each figure must agree within
20 %, taken as predicted over simulated between 0.8 and 1.2. The comparison is run with

::

    make predictions
    python3 -m novum predictions --pv pv/asi.toml --limits signoff/focv_asi.limits.toml --figures gm cgg

and prints one line a figure with the predicted and simulated values and their ratio. The
last line reads ``predictions: pass`` or ``predictions: FAIL`` with the count of misses and
the worst figure. The exit status is 1 on a figure off by more than 20 %, and on a
simulation that cannot be run or whose output is missing or cannot be read. Without
``--figures`` every figure is compared.

Figures
-------

.. list-table::
   :header-rows: 1

   * - name
     - prediction
     - simulation
   * - gm
     - gm/ID from the tables at the predicted bias point, times ID, for the bias diode MD
       and M1 to M7 of focv_buffer
     - operating point at tt, 27 °C, with CLK held high and VIN at 0.8 V
   * - cgg
     - Cgg/W from the tables at the pair's design point, times the pair current over the
       ID/W of that point, for the input pair M1 and M2
     - the same operating point, cgg with the cgso, cgdo and cgbo overlap terms
   * - settling
     - wake-up of the first stage plus ln(100) times the gate and loop time constants
     - time from the CLK rising edge until VSAH stays within 0.5 mV of its value at the end
       of the sample, after VIN has stepped up by 50 mV in the middle of the hold before
   * - droop
     - the net current onto the hold node (see Droop below) over the hold capacitor at the
       corner's capacitor level, integrated over the hold as the node moves
     - VSAH slope over a hold stretched to 1 ms at ff, 70 °C, VIN stepped up by 14.5 mV
       100 ns after the gate opens
   * - leakage
     - each term of that net current with VSAH at 0.8 V and bout 14.5 mV above it
     - operating point at ff, 70 °C, CLK held low and VSAH held by a source, reading id and
       ibs of both gate devices, once at the default gmin and once at a gmin of 1e-15 S
   * - divider
     - Voc over the divider resistance
     - not wired, because focv_divider is not built yet
   * - injection
     - half the channel charge plus the overlap over the whole gate swing, over the hold
       capacitance
     - VSAH step across the falling CLK edge at tt with VIN at 0.8 V

The pair is predicted at the point for which it was sized (gm/ID of 20 at the current
that the tail copies), and its drawn width does not enter the prediction. Every other
device is sized for a current or a headroom and is predicted at its drawn width. A pair
width that the sizing gets wrong therefore shows as a Cgg error, while its gm moves by
only a few per cent in weak inversion.

The settling state follows the hold phase, in which the park switch holds the buffer
output at VIN and M8 holds the first-stage output at VDD. The wake-up term is the time
for the pair current to bring that node down by the VSG of M6 through the Miller
capacitor. The step is upward, so the charge for the hold capacitor comes from M6 and
slewing is not modelled. The delay of the phase drivers is left out.

The droop is taken with the far side of the transmission gate 14.5 mV from the hold node,
which is the input slope of the sample testbench times the 3.3 us hold and is the distance
at which the sizing takes its leakage.

Droop
-----

VSAH is the source of both devices of the transmission gate (MGP and MGN) and the top plate
of the hold capacitor, and nothing else connects to it in the droop testbench. The
prediction sums these currents onto it, each with its sign:

.. list-table::
   :header-rows: 1

   * - term
     - model
     - sense
   * - channel of MGP and MGN
     - the table point with the gate and source on the bulk (VGS = 0, VDS = 50 mV), carried
       along the EKV curve ln²(1 + e^(x/2)) at the same pinch-off voltage to the two sides'
       distances from the bulk. The pinch-off voltage comes from gm/ID at that point, with n
       from 1 + gmb/gm
     - from the higher side to the lower
   * - junction of each source diffusion
     - saturation current from the bin's jss, jsws and jswgs and the symbol's as and ps
       (the edge under the gate taken out of ps, as permod = 1 asks), scaled to the
       temperature with njs and xtis as BSIM4 does, times 1 − exp(−V/(njs UT))
     - NMOS out of VSAH to VSS, PMOS into VSAH from its n-well at VDD
   * - gmin of each source junction
     - ngspice's default gmin of 1e-12 S, which its BSIM4 code places across every source
       and drain junction, times the junction voltage
     - as the junction

The gate of an off device sits at its bulk, so its current falls with the distance of the
source from the bulk and not with a reverse VGS alone. At ff the MGP table point is near
threshold (gm/ID of 16.3 S/A against 27.5 S/A for 1/(n UT)), which is why the EKV curve
is used rather than the exponential law. The models have no gate current (igcmod and
igbmod are 0) and no GIDL (agidl is 0), and the kit's MIM capacitor is a plain capacitor.
The prediction takes the MIM capacitance alone, and the diffusion and overlap capacitance
on VSAH adds about 1 %.

Note that gmin sets almost all of the simulated droop. With it the net current is about
0.36 pA out of VSAH, and at a gmin of 1e-15 S it is 9 fA. A droop figure from ngspice at
its default gmin is therefore a figure of the simulator, and the net current of the
devices alone is about 40 times smaller at ff, 70 °C.

The prediction was reached in three attempts, each against the droop testbench above at
the default gmin.

.. list-table::
   :header-rows: 1

   * - attempt
     - modelled
     - predicted
     - simulated
     - ratio
   * - 1 (commit 0138ea5)
     - the sizing's off-current of the gate, carried down from the table's two lowest VGS
       points with the slope between them, with the 1 − exp(−VDS/UT) factor and no junctions
     - 7.326 mV/ms
     - −0.3773 mV/ms
     - −19.4
   * - 2
     - channel of both gate devices along the EKV curve with the source on the bulk, and
       the junction of each source diffusion (the code of commit 9649df8 with the gmin
       terms set to zero)
     - −0.0443 mV/ms
     - −0.3773 mV/ms
     - 0.118
   * - 3 (commit 9649df8)
     - attempt 2 and the gmin of both source junctions
     - −0.4127 mV/ms
     - −0.3773 mV/ms
     - 1.094

The first attempt took the channel to be 7.8 pA into VSAH. The slope between the two
lowest table points (145 mV a decade for MGP at ff) is that of a device near threshold,
and the source's 0.44 V from the n-well was left out. The terms were then separated by
running the droop deck with id, ibs, igidl and the gate currents of MGP and MGN printed at
10, 100, 500 and 1000 us, once as it stands and once with gmin at 1e-15 S. At 10 us the
first run read 0.874 pA out of VSAH through the MGN source junction, 0.466 pA into it
through the MGP one, 49 fA of MGP channel and 7e-21 A of MGN channel, with no gate or
GIDL current. The second read 74.3 fA, 16.5 fA and 49.2 fA, and its VSAH slope was
−0.0091 mV/ms. The differences are gmin times 0.8 V and 0.45 V. The second attempt still
took the devices alone, so it missed by the gmin share.

The terms of the third attempt against the leakage operating point are given under
Results. The MGP channel is predicted at a third of its simulated value. The plain
exponential law from the same table point gives 4.9 fA, a tenth. The channel is small
against the two gmin terms, so the droop rate meets its 20 % while the channel term
itself misses. The channel term is kept in
tests/test_predictions.py as an expected failure (novum:miss:droop_channel).

Results
-------

The values below come from ``python3 -m novum predictions --pv pv/asi.toml --limits
signoff/focv_asi.limits.toml`` on commit 0138ea5, which took 207 s on two cores. The
droop and leakage rows come from the same command with ``--figures droop leakage`` on
commit 323e0cf.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - ratio
     - status
   * - gm of MD (focv_bias)
     - 3.462 uS
     - 3.470 uS
     - 0.998
     - pass
   * - gm of M1 and M2
     - 4.441 uS
     - 4.463 uS
     - 0.995
     - pass
   * - gm of M3 and M4
     - 3.694 uS
     - 3.685 uS
     - 1.002
     - pass
   * - gm of M5
     - 7.790 uS
     - 7.774 uS
     - 1.002
     - pass
   * - gm of M6
     - 22.87 uS
     - 22.91 uS
     - 0.998
     - pass
   * - gm of M7
     - 22.98 uS
     - 23.04 uS
     - 0.997
     - pass
   * - Cgg of M1 and M2
     - 37.21 fF
     - 35.97 fF
     - 1.034
     - pass
   * - settling at tt
     - 1957 ns
     - 2152 ns
     - 0.909
     - pass
   * - droop rate at ff, 70 °C
     - −0.4127 mV/ms
     - −0.3773 mV/ms
     - 1.094
     - pass
   * - channel of MGP at ff
     - 15.39 fA
     - 50.39 fA
     - 0.305
     - fail
   * - junction of MGP at ff
     - 16.04 fA
     - 16.50 fA
     - 0.973
     - pass
   * - gmin of MGP at ff
     - 450.0 fA
     - 449.6 fA
     - 1.001
     - pass
   * - junction of MGN at ff
     - −73.51 fA
     - −74.32 fA
     - 0.989
     - pass
   * - gmin of MGN at ff
     - −800.0 fA
     - −799.2 fA
     - 1.001
     - pass
   * - injection step at tt
     - 0.3752 mV
     - 0.1839 mV
     - 2.040
     - fail
   * - divider current
     -
     -
     -
     - not wired

The injection miss is listed in signoff/pending, and it and the channel term of MGP are
kept in tests/test_predictions.py as expected failures. A positive leakage current flows
into VSAH. The channel of MGN (7e-21 A in the operating point) is not compared. The hold
capacitor is set by the kick allocation, and the sizing's own leakage figure, the
off-current of the first droop attempt, sets nothing at present.

Planted fault
-------------

The fault width_from_id (tests/faults/width_from_id.patch) takes the pair's width from
the drain current of one minimum-width table device instead of from ID/W. With the patch
applied to a copy of commit 6d3b82c (tables copied in), ``--figures gm cgg`` gave a pair Cgg of 31.69 fF
predicted against 98.62 fF simulated (ratio 0.321), and a pair gm ratio of 0.840, which
is inside the tolerance. The comparison fails on the two Cgg figures. On the clean copy
the same command passes.
