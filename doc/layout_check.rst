Layout check
============

Every cell with a layout must be enclosed by a closed substrate ring of p+ tap tied to VSS.
A cell with an input pair must in addition hold that pair in a closed guard ring of its own,
also of p+ tap tied to VSS. The layout check (``python3 -m novum.rings``) reads both from the
cell's GDS with the KLayout Python module, so it judges what Magic wrote and not what the
layout script meant to draw.

Layers and connectivity
-----------------------

The layer numbers are the kit's (``GDS_LAYERS`` and ``GDS_LABELS`` in novum/kits/sky130.py).
p+ tap is tap (65/44) under psdm (94/20) and outside nwell (64/20). A net is traced flat,
through the whole hierarchy, from p+ tap or gate poly through licon1, li1, mcon, met1 and the
vias up to met5. Poly under the poly.res marker (66/13) is no conductor, so a resistor body
does not join its two heads, and met3 under capm (89/44) is no conductor, so a via3 on the
top plate of a MIM capacitor does not reach the bottom plate. Both rules follow the kit's
LVS deck. Nets are named by the text that Magic writes on the label datatype (5) of each
conductor from poly to met5. The substrate itself is not a conductor here, so a ring that
reaches VSS only through the bulk is untied.

Rings and gaps
--------------

Every polygon of the merged p+ tap is a candidate ring, and a ring encloses a set of shapes
when the shapes lie inside its outer contour. The smallest such ring is judged. A ring is
tied when every piece of p+ tap that forms it is on the net that carries the VSS label.

An open ring is measured by a closing of the p+ tap (grow, then shrink by the same distance)
with a square. The gap is the least closing distance at which some polygon of the closed tap
encloses the shapes, found by bisection in database units. Because a closing only grows with
its distance, the bisection is sound, and where a ring has several gaps the largest one sets
the figure. The geometry is magnified by 2 before the closing, so that a closing by d closes
an end-to-end gap of exactly d (0.005 um for one Magic grid step). A ring passes only when
its gap is zero.

The substrate ring must enclose every diff (65/20), poly (66/20) and nwell (64/20) shape of
the cell.

The guard ring must enclose the diffusion of the pair. The pair is given by its two gate
nets, and its transistors are those whose gate (poly over diff) lies on either net. A p+ tap
polygon whose outline already holds a gate of any other net cannot be the guard ring, which
rules out the closed substrate ring. If the closing that encloses the pair also takes in
gates of other nets, their number is reported and the ring fails. The pair is named by its
nets, because the GDS carries no device names and the logic inputs of a cell are input ports
too, so the pair cannot be told from the port list.

Use
---

::

    python3 -m novum.rings build/gds/CELL.gds [--pair NET NET] [--cell NAME]

Without ``--cell`` the file must hold exactly one top cell. ``make ring-check`` runs the check
on every cell that ``python3 -m novum cells --layout`` lists and keeps each report in
build/rings/CELL.txt. ``make all`` includes it, so CI checks every built cell. A block with an
input pair names the pair's gate nets in ``PAIR_GATES`` in its module, and ``python3 -m novum
cells --pair CELL`` prints them for the make rule.

Report
------

The check prints one line per ring and then a verdict. Fields are separated by two spaces.

.. list-table::
   :header-rows: 1

   * - field
     - values
   * - cell
     - the top cell's name
   * - ring
     - ``substrate``, or ``guard`` with the two gate nets
   * - enclosure
     - ``closed``, ``gap`` with the closing distance in um, or ``no ring``
   * - tie
     - ``tied``, ``untied``, or ``-`` where no ring was found
   * - result
     - ``pass`` or ``FAIL``
   * - note
     - the number of gates of other nets inside a guard ring, where there are any

The last line is ``ring check: pass`` or ``ring check: FAIL``. The exit status is 1 on any
failing ring and on any input that cannot be judged: a missing file, a file that is not a
readable GDS, a missing or ambiguous top cell, no VSS label, a pair net that has no label or
no transistor gate. The reason then goes to standard error.

Tests
-----

tests/test_rings.py runs the check on small layouts that tests/cases/ring_layouts.py draws
into a temporary folder. They cover a closed tied ring, a gap of one grid step, gaps of
0.005 um and 0.010 um in both orders (0.010 um is reported), an untied ring, a tie through the
via stack with one via left out, a device outside the ring, two nested rings with the tie on
either one, the same cases for a guard ring, a guard ring around another gate, and missing,
garbled and truncated files. The drawn gaps are the hand values that the reported figures are
compared with.

A guard ring that shares a side with the substrate ring merges with it into one tap polygon.
That polygon holds the other gates of the cell, so the guard ring is not found and the cell
fails although the pair is enclosed. The case is kept as the listed miss ring_shared_wall.
Draw the guard ring apart from the substrate ring.

The generator gives every transistor and resistor a tap ring of its own. Two such rings
around the two devices of a pair do not count as a guard ring. On focv_sample_hold the buffer
pair (gate nets VIN and bout) is reported with a gap of 0.960 um, the closing at which the two
device rings join (``python3 -m novum.rings build/gds/focv_sample_hold.gds --pair VIN bout``
on commit 3156834).

Run on the built cells
----------------------

``make ring-check`` on commit 3156834, with the GDS built by ``make gds``:

.. list-table::
   :header-rows: 1

   * - cell
     - ring
     - enclosure
     - tie
     - result
   * - focv_bias
     - substrate
     - closed
     - tied
     - pass
   * - focv_sample_hold
     - substrate
     - closed
     - tied
     - pass

No built cell declares an input pair at that commit, so the guard ring has been checked only
on the test layouts.
