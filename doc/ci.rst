CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs the package with pip, builds the tables,
sizes, schematics, netlists and GDS with ``make all`` (two jobs), runs ``make test``, runs
``signoff run signoff/focv_asi.toml`` whole, and prints signoff/pending. The limit is
60 minutes on two cores.

The times below come from one run of ``.ci/run`` on a fresh clone of commit b761c04, with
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
     - 7
     - ``pip install -e ".[test]"``
   * - build
     - 127
     - 20 tables of 7.9 s to 11.9 s each (4 devices at 5 corners, 9 widths), sizing,
       xschem netlists, Magic layout of focv_bias and focv_sample_hold, and the table
       spot check
   * - test
     - 263
     - 290 tests passed and 3 expected failures; the ngspice runs of the phase order, the
       kit read-back, the bias current and the table spot checks are the longest
   * - signoff
     - 421
     - DRC, LVS and RC extraction of both cells (19 s), sample_error at five corners on
       the extracted cells (208 s), and the hold-capacitor fault with its rebuild (212 s)
   * - total
     - 818
     -

Each ngspice process loads the combined model library in about 4 s. One run of the sample
testbench (200 us, 20 clock periods) took about 13 s at tt on the schematic netlist with
``signoff sim``.

The mismatch coefficients came after that run. The sizing step depends on them, so the build
step now includes ``make -j2 mismatch`` (62 s on two cores), and tests/test_mismatch.py adds
about 55 s of ngspice runs. A whole ``.ci/run`` has not been timed with them.

Planned growth, before it is measured: the 45 runs of vsah_error and the 40 Monte Carlo runs
of comparator_offset come with the comparator and the top level, and the extracted top's cost
per clock period will be measured as soon as it exists.
