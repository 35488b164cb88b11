Layout
======

Every block with a layout is drawn by Magic from a Tcl script that ``novum.layout.write_tcl``
generates from the block's Cell. The script calls the kit's device generators (one
``magic::gencell`` a device) and then the procedures in magic/novum.tcl, which place the
devices, route them and write build/gds/CELL.gds. The generated scripts of the blocks are
committed in magic/ and are rebuilt and compared by sign-off.

Placement and routing
---------------------

PMOS devices are placed in a row above a routing channel and NMOS devices in a row below it.
Resistors and capacitors go to whichever row keeps the block smaller. Every device has its own
guard ring from the generator, and fingers wider than 5 um are split into more fingers of the
same total width. Each terminal is brought on metal2 (metal4 for capacitor plates) to a
horizontal metal3 track of its net in the channel. A net whose drops from the two rows would
overlap is given two tracks, joined by a wire left of the rows.

A closed p+ substrate ring tied to VSS is drawn around everything, 1.0 um outside the drawn
area, and the VSS track is run out to its left side. Every NMOS body and every resistor
substrate terminal must be on VSS, and the writer refuses a cell that has no VSS port.

Guarded input pair
------------------

A comparator or amplifier input pair can be given its own guard ring by naming its two devices:

.. code-block:: python

   write_tcl(cell, "magic/focv_comparator.tcl", command, probes, pair=("M1", "M2"))

The writer then places the second device directly after the first in the NMOS row and emits
the line ``novum::guard M1 M2 VSS`` ahead of ``novum::route``. That line is the only difference
from the script of the same cell without a pair, and a cell without a pair produces exactly the
same script as before the option existed. The writer refuses a pair that names a device not in
the cell (after flattening, so a pair inside an instance X1 is named X1_M1), names the same
device twice, mixes two models, differs in W, L or finger count, or is not NMOS.

``novum::route`` leaves extra room on both sides of the pair and draws the ring after the devices
are placed. The ring is drawn by the same procedure as the substrate ring, so it has the same
layers:

.. list-table::
   :header-rows: 1

   * - layer
     - drawn
   * - tap with psdm
     - 0.17 um wide, closed
   * - licon
     - along each side, 0.3 um short of the corners
   * - li1
     - 0.17 um wide, closed
   * - mcon
     - along each side, 0.4 um short of the corners
   * - met1
     - 0.23 um wide, closed

The spacing values below are given on the ring's centre line. The ring's met1 and the via1 of
its tie therefore stay at least 0.47 um from anything of the pair and at least 0.67 um from the
next device in the row.

.. list-table::
   :header-rows: 1

   * - value
     - um
     - name in magic/novum.tcl
   * - centre line outside the footprints of the pair (device, wiring and start of each drop)
     - 0.60
     - guard_margin
   * - extra room from the centre line to the usual row gap
     - 0.20
     - guard_edge
   * - row gap to the next device
     - 0.60
     - row_gap

The ring's top side runs 0.60 um above the NMOS row, under the lowest metal3 track of the
channel. The pair's drops cross it on metal2. The ring is tied to VSS at its top left corner by
a via1 and a metal2 drop to the VSS track, which is ordered with the other drops like a device
terminal. Note that LVS does not see this tie. A trial on a copy of layout_guarded_pair with the
tie's via1, metal2 and via2 left out passed DRC, LVS and extraction, because the ring still
reaches VSS through the substrate. The tie must therefore be checked on the GDS.

Only NMOS pairs are supported. A PMOS pair sits in an n-well and would need an n+ ring on
its well net, which the writer does not draw.

Tcl procedures
--------------

.. list-table::
   :header-rows: 1

   * - procedure
     - use
   * - ``novum::begin name ports``
     - opens the cell
   * - ``novum::style kind row``
     - generator options of each device kind and row
   * - ``novum::device name kind row pins``
     - reads a generated device and records its drops
   * - ``novum::guard first second net``
     - marks the two NMOS devices of the guarded pair, which must follow each other
   * - ``novum::route``
     - places both rows, draws the guard ring if one is marked, and routes the tracks
   * - ``novum::tap_ring x1 y1 x2 y2``
     - draws a closed p+ tap ring on li1 and met1 with its centre line on the box (internal units)
   * - ``novum::ring net``
     - the substrate ring around everything, tied to the net's track
   * - ``novum::ports ports probes``
     - labels the ports on metal3 and the probes as plain labels
   * - ``novum::write``
     - writes the .mag files and the GDS

Magic keeps each device's instance name in the GDS (property 61 on the instance), so a check on
the GDS can find the pair by name.

Test cells
----------

tests/cases/layout_cells.py writes small cells that each have a shape of a real block, and
``make layout-cases-signoff`` builds them with Magic and runs the DRC, LVS and RC extraction of
``signoff`` on them. layout_guarded_pair is a five-transistor stage with an output stage, whose
input pair M1 and M2 is guarded. Its tail device stands to the left of the pair and an output
NMOS to its right, so that the ring's tie and spacing meet a neighbour on each side.
layout_diff_pair is the same kind of stage without a guard ring.

On commit a1a15a3 every one of the seven test cells passed DRC, LVS and RC extraction
(``make layout-cases-signoff``). The density and antenna rules are not run on these cells.
layout_guarded_pair measured 455.15 um² in that run. A copy built on the same commit without
the ``novum::guard`` line measured 408.24 um².

The slow test ``test_magic_draws_the_guard_ring_around_the_pair_only`` builds layout_guarded_pair
with and without the pair and looks in the GDS for a closed p+ tap ring whose opening holds the
two pair gates and no other gate. It finds one only when the pair is given.

The fault guard_ring_removed is meant to delete the ``novum::guard`` line from the comparator's
script. That script is not generated yet, so the fault is not planted. The copy of
layout_guarded_pair without the line still passed DRC, LVS and extraction, so only the layout
check can catch it.
