Sample-and-hold and bias
========================

focv_sample_hold copies the divider tap VIN onto the hold capacitor while CLK is high and
holds it on VSAH while CLK is low. It contains the buffer focv_buffer, the transmission
gate MG, the cap_mim_m3_1 hold capacitor CH, the tail power-down switch MT, the park switch
MK that holds the buffer output at VIN during hold, and its own phase drivers. focv_bias
gives the bias line NBIAS to every amplifier.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - focv_sample_hold
     - VDD
     - supply
     - controller supply, 1.15 V to 1.25 V
   * -
     - CLK
     - input
     - sample when high, hold when low
   * -
     - PD_EN
     - input
     - high cuts the buffer tails during hold; low keeps them on
   * -
     - VIN
     - input
     - voltage to be sampled (the divider tap)
   * -
     - NBIAS
     - input
     - gate bias of the NMOS tails, from focv_bias
   * -
     - VSAH
     - output
     - hold capacitor
   * -
     - VSS
     - ground
     - ground and substrate
   * - focv_bias
     - VDD, VSS
     - supply
     -
   * -
     - NBIAS
     - output
     - gate of the diode-connected nfet_01v8 fed by the resistor from VDD

The buffer output is labelled bout in the layout so that testbenches can probe it.

Circuit
-------

focv_bias is a chain of res_xhigh_po_0p35 units from VDD into a diode-connected nfet_01v8
(W 1 L 4). Every tail in the controller is one or more copies of that diode, so the
currents follow the reference.

focv_buffer is a two-stage Miller OTA in unity feedback. The nfet_01v8_lvt pair M1 and M2
drives the pfet_01v8_lvt mirror M3 and M4, and the feedback enters on the diode side (M1),
so that the pfet_01v8_lvt common-source stage M6 inverts once around the loop. M5 and the
second-stage sink M7 are nfet_01v8 copies of the bias diode. The Miller capacitor CC is a
cap_mim_m3_1 from the first-stage output to the buffer output. When the tails are cut, the
pull-up M8 (pfet_01v8_lvt, L 1 um) takes the gate of M6 to VDD, because a floating gate
let M6 drive the parked output up to about 1.1 V and fight the park switch.

The power-down acts on the tail gates, as the plan asks. The local tail gate tailg is
connected to NBIAS through a transmission gate (MTN and MTP) and pulled to VSS by MTD. A
lone NMOS pass switch did not conduct at ss, −20 °C, where NBIAS is about 0.66 V and the
switch gate only 1.15 V.

The transmission gate MG and the park switch MK use pfet_01v8_lvt and nfet_01v8_lvt. At
the 0.73 V to 0.87 V input range the PMOS carries nearly all the conduction, because its
gate swings to VSS while the NMOS gate reaches only VDD.

Phase drivers
-------------

CLK passes through four inverters whose devices are all 0.42 um wide and 4 um long (D1 to
D4), which give ck1 after two stages and ck2 after four. From these:

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - drives
   * - tg, tgb
     - CLK and ck2
     - transmission gate MG
   * - en, enb
     - not (not CLK and not ck1 and PD_EN)
     - tail switch MT, pull-down MTD, pull-up M8
   * - ck1b, ck1
     - not ck1
     - park switch MK (NMOS on ck1b, PMOS on ck1)

At the falling edge of CLK the transmission gate opens at once, and two stages later the
output is parked and the tails are cut. At the rising edge the tails come back at once, the
park switch opens two stages later and the transmission gate closes four stages later. With
PD_EN low, en stays high and only the switches follow the clock.

``python3 -m novum phases`` simulates the schematic netlist at each corner with PD_EN high
and prints the least time between consecutive steps of the order (novum/phases.py). The
pytest suite runs the same check at ss and ff, and at tt with PD_EN low. This run, on the
sizes of this revision, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - TG open to park and tails cut (ns)
     - tails on to park off (ns)
     - park off to TG closed (ns)
   * - tt
     - 20.1
     - 10.6
     - 7.9
   * - ss
     - 28.0
     - 14.9
     - 11.2
   * - ff
     - 16.6
     - 8.4
     - 6.1
   * - sf
     - 27.9
     - 16.1
     - 10.2
   * - fs
     - 19.6
     - 9.3
     - 8.3

Sizing
------

``python3 -m novum sizes`` prints every size with the figures that set it, and ``python3 -m
novum views`` writes the schematics, symbols, testbench and layout scripts from them. The
tables are those of ``make tables``. They hold ID, gm and Cgg as seen at the terminals, and
the model's gds, of every core device over length, finger width (0.42 um to 5 um), VGS and
VDS, at each corner of the limits file at that corner's temperature. Each table point is
simulated with the instance line that the netlists hold. Every lookup is made at the
device's own finger width, and a width that is being solved (the transmission-gate PMOS,
the pair, the mirror and the second stage) is looked up again at its own fingers until it no
longer moves. The relations are in novum/equations.py and the procedure in
novum/cells/focv_sample_hold.py and novum/cells/focv_bias.py.

Between table widths the interpolated ID/W was within 3.6 % of ngspice for nfet_01v8_lvt and
within 12 % for pfet_01v8_lvt over the five corners (2.1 % and 2.0 % at tt), and gm/ID within
1.3 %. Between table lengths ID/W was off by up to 45 %, so every length in the sizing is a
table length. The measurement and its command are described in :doc:`tables`, section
Accuracy.

.. list-table::
   :header-rows: 1

   * - step
     - relation
     - worst corner
   * - lag time
     - the 1.0 mV tracking-lag allocation over the largest input slope, π·f·(Vhigh − Vlow)
       = 4.4 mV/us, gives 227 ns, of which 35 % is given to the transmission gate and the
       rest to the loop
     -
   * - transmission gate and hold capacitor
     - the PMOS width gives the gate's share of the lag time with the hold capacitor; the
       capacitor is the largest of injection over 0.7 mV, kick over 0.5 mV and leakage times
       3.3 us over 0.1 mV; the two are solved together
     - conductance at the slowest corner and the lowest input, injection and leakage at the
       largest
   * - injection
     - half the channel charge (the table's Cgg integrated over VGS) plus the overlap times
       the gate swing, PMOS less NMOS
     -
   * - kick
     - until the comparator is sized, the overlap of the plan's nfet_01v8_lvt W 4 L 2 pair
       carrying a drain step of a quarter of the supply
     -
   * - leakage
     - subthreshold current of both switch devices with reverse gate drive, carried down
       from the table at VGS = 0 with the decade slope between its two lowest VGS points,
       for the largest input change over a hold
     - ff, 70 °C
   * - Miller capacitor
     - half the hold capacitor
     -
   * - pair gm
     - Cc over the loop's share of the lag time
     - the corner where the pair gm is least, with and without the resistor's temperature
       coefficients
   * - bias resistor
     - scaled until the pair, at gm/ID 20 at tt, has that gm at its slowest corner; the
       current is solved from the resistor and the diode's table at each corner
     -
   * - tail currents
     - each tail (M5 W 2 um, M7 W 5 um, one finger each) at the diode's VGS, looked up at its
       own width and VDS, because the models are binned in width and a W 2 um tail does not
       carry twice the current of the W 1 um diode; the pair tail's VDS is the input less the
       pair's VGS, solved together with the pair current
     -
   * - mirror width
     - the mirror's VSG leaves the pair 0.1 V of VDS at the top of the input range
     - every corner; ss, sf and fs at −20 °C are the tightest
   * - tail headroom
     - the pair source stays 0.1 V above VSS at the bottom of the input range
     - every corner
   * - second stage
     - M6 runs the sink current at the mirror's VSG, so both first-stage drains sit at the
       same voltage and the buffer has no systematic offset
     - tt
   * - fingers
     - no finger wider than 5 um; each finger count is tried from the fewest that fit, the
       width is settled at that count's finger width, and the count whose fingers fit is
       kept (``python3 -m novum sizes`` on this revision settles the second stage at 46.53 um on
       11 fingers)
     -

Known limits of the sizing:

* The off-current errs high. Against the netlisted switches in ngspice at VGS = −0.3 V, the
  nfet_01v8_lvt estimate was within 1.3 % at VDS = 50 mV and 13 % to 16 % high at the
  14.5 mV of a hold, because the table's lowest VDS carries more drain-induced barrier
  lowering. pfet_01v8_lvt falls faster below VGS = 0 than its slope there, so its estimate
  was 1.01 to 14.2 times the simulated current, the most at fs (tests/test_widths.py,
  commit b00e387).
* ngspice drops the temperature coefficients of the res_xhigh_po body, so the simulated bias
  current has no resistor drift with temperature. The sizing takes the pair gm at every
  corner both with and without the coefficients and meets the lower one.
* The random offset of the buffer is not sized. The pair and the mirror are set by gm and
  headroom alone, and the sizing reports a random offset sigma of 4.27 mV from the Monte
  Carlo coefficients. Forty fixed-seed samples at tt (commit f2eeeb0) gave a mean of
  −1.04 mV and a sigma of 2.87 mV, against the 0.667 mV sigma that the sample-error budget
  allows. Sizing for the allocation made the mirror's gate too large to wake within the
  sample phase after power-down, as described in :doc:`equations`.
* Junction leakage of the hold node is not in the droop term.

Sign-off
--------

The row sample_error is judged by ``signoff run signoff/focv_asi.toml`` on the extracted
focv_sample_hold and focv_bias at the five corners of the limits file. The testbench
(xschem/tb_sample.sch) drives VIN with a 10 kHz sine from 730 mV to 870 mV and prints
error_mv for each hold of the second input period: VSAH at the end of the hold minus VIN at
the falling clock edge before it. Both cells are extracted with wire resistance
(parasitics = "rc").

The figures of the last sign-off run are in :doc:`signoff_results`, generated from the table
that ``signoff run`` leaves. In that run (commit 17c1e8a) sample_error was met at every
corner on the RC-extracted cells, with 50 values from −1.118 mV (ss) to 0.839 mV.

Fault
-----

The fault hold_cap_tenth (tests/faults/hold_cap_tenth.patch) draws the hold capacitor at a
tenth of its sized value, and signoff rebuilds the schematic, netlist and layout in a copy
of the project and runs sample_error alone. It is not caught. In the run of commit 17c1e8a
its worst value was 4.69 mV at ff, inside the 5 mV limit. The capacitor is set by the kick allocation,
and the injection at the full value is about 0.4 mV (the fault's figure times a tenth of the
capacitance and the wiring of VSAH), well inside its 0.7 mV allocation, so a tenth of the
capacitor multiplies an error that is already small. The fault stays in signoff/pending.
