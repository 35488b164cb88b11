CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs the package with pip, builds the tables,
sizes, schematics, netlists and GDS with ``make all`` (two jobs), runs ``make test``, runs
``signoff run signoff/focv_asi.toml`` whole, and prints signoff/pending. The limit is
60 minutes on two cores.

The times below come from one run of ``.ci/run`` on a fresh clone of commit bffc81a, with
an empty HOME, on this project's machine (an 8-core AMD EPYC) held to two cores with
``taskset -c 0,1``. Other simulations ran on the remaining six cores at the same time, so the
figures carry some memory contention.

.. list-table::
   :header-rows: 1

   * - step
     - wall time (s)
     - what runs
   * - packages
     - 0
     - apt packages, already present
   * - install
     - 5
     - ``pip install -e ".[test]"``
   * - build
     - 322
     - 60 tables of 7 s to 11 s each (4 devices at 5 processes and 3 temperatures, 9
       widths), the gm/ID plot, the Monte Carlo mismatch coefficients of 4 devices, sizing,
       xschem netlists, Magic layout of focv_bias and focv_sample_hold, and the table spot
       check
   * - test
     - 388
     - 622 tests passed and 6 expected failures (the listed misses); the prediction
       comparison, the Monte Carlo checks, the phase order and the read-back are the longest
   * - signoff
     - 427
     - DRC, LVS and RC extraction of both cells (12 s), sample_error at five corners on
       the extracted cells (148 s), and the faults hold_cap_tenth with its rebuild and
       width_from_id through the prediction comparison (279 s)
   * - total
     - 1142
     -

Each ngspice process loads the combined model library in about 4 s. One run of the sample
testbench (200 us, 20 clock periods) took about 13 s at tt on the schematic netlist with
``signoff sim``.

Planned growth, before it is measured: the 45 runs of vsah_error and the 40 Monte Carlo runs
of comparator_offset come with the comparator and the top level, and the extracted top's cost
per clock period will be measured as soon as it exists.
