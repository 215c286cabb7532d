CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone with every process pinned to two cores (``taskset -c 0,1``) and ``make -j 2``.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - build from clean
     - ``make -j 2``
     - 5.9
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml``
     - 17.9
   * - tests
     - ``python3 -m pytest -q``
     - 9.5
   * - whole CI
     - ``bash .ci/run`` with an empty HOME
     - 43.4

The gallery sign-off includes the planted fault cut_well_spacing (10 s of it). The post amplifier and receiver configurations do not exist yet, so their corners, Monte Carlo and faults are not counted here.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``python3 -m taycell gds CELL``, one core):

.. list-table:: Magic build time of each gallery cell
   :header-rows: 1

   * - cell
     - seconds
   * - tc_ring_p
     - 0.42
   * - tc_ring_n
     - 0.39
   * - tc_pair_n8
     - 0.65
   * - tc_pair_p16
     - 0.86
   * - tc_pair_n2
     - 0.52
   * - tc_pair_p2
     - 0.48
   * - tc_tile_nwell
     - 0.62
