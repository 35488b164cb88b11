CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs the package with pip, builds the tables,
sizes, schematics, netlists and GDS with ``make all`` (two jobs), runs ``make test``, runs
``signoff run signoff/focv_asi.toml`` whole, and prints signoff/pending. The limit is
60 minutes on two cores.

The times below come from one run of ``.ci/run`` on a fresh clone of commit 7692dcf, with
an empty HOME, on this project's machine (an 8-core AMD EPYC) held to two cores with
``taskset -c 0,1``. A 300-sample offset run on the schematic cells held the other six cores
during the build, so that step carries some memory contention.

.. list-table::
   :header-rows: 1

   * - step
     - wall time (s)
     - what runs
   * - packages
     - 0
     - apt packages, already present
   * - install
     - 6
     - ``pip install -e ".[test]"``
   * - build
     - 349
     - 60 tables of 7 s to 11 s each (4 devices at 5 processes and 3 temperatures, 9
       widths), the gm/ID plot, the Monte Carlo mismatch coefficients of 4 devices, sizing,
       xschem netlists, Magic layout of focv_bias, focv_sample_hold and focv_comparator, the
       ring check and the table spot check
   * - test
     - 608
     - 708 tests passed and 7 expected failures (the listed misses); the prediction
       comparison, the Monte Carlo checks, the phase order, the kick bench and the read-back
       are the longest
   * - signoff
     - 679
     - DRC, LVS and RC extraction of the three cells (40 s); spec (343 s): sample_error at
       five corners and the 40 samples of comparator_offset at tt on the extracted cells;
       faults (335 s): hold_cap_tenth with its rebuild, width_from_id through the prediction
       comparison and guard_ring_removed through the ring check
   * - kick-extracted
     - 65
     - the kick bench at ss and ff on the extracted focv_bias and focv_comparator
   * - total
     - 1707
     -

Each ngspice process loads the combined model library in about 4 s. One run of the sample
testbench (200 us, 20 clock periods) took about 13 s at tt on the schematic netlist with
``signoff sim``. One sample of the offset bench on the extracted cells took about 45 s with
one sweep of 801 points (commit 9a57fef, whose CI spent 1226 s in spec); the two sweeps of
122 points from commit 7692dcf brought spec to 343 s.

Planned growth, before it is measured: the 45 runs of vsah_error come with the top level, and
the extracted top's cost per clock period will be measured as soon as it exists.
