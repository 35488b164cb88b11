CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs the package with pip, builds the tables,
sizes, schematics, netlists and GDS with ``make all`` (two jobs), runs ``make test``, runs
``signoff run signoff/focv_asi.toml`` whole, and prints signoff/pending. The limit is
60 minutes on two cores.

The times below come from one run of ``.ci/run`` on a fresh clone of commit f8a3cea, with
an empty HOME, on this project's machine (an 8-core AMD EPYC) held to two cores with
``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - step
     - wall time (s)
     - what runs
   * - install
     - 6
     - ``pip install -e ".[test]"``
   * - build
     - 68
     - 20 tables of 4.2 s to 6.3 s each (4 devices at 5 corners), sizing, xschem netlists
       and Magic layout of focv_bias and focv_sample_hold
   * - test
     - 58
     - 184 tests; the ngspice runs of the phase order, the kit read-back and the bias
       current are the longest
   * - signoff
     - 92
     - DRC, LVS and extraction of both cells (7 s), sample_error at five corners on the
       extracted cells (42 s), and the hold-capacitor fault with its rebuild (49 s)
   * - total
     - 224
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
