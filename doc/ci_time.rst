CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of the commit that rewired the pairs and added the wiring balance check, with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - build from clean
     - ``make -j 2``
     - 7.0
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml``
     - 46.6
   * - our own checks
     - ``make check``
     - 5.3
   * - tests
     - ``python3 -m pytest -q``
     - 24.5
   * - whole CI
     - ``bash .ci/run`` with an empty HOME
     - 112.0

The gallery sign-off includes five planted faults. Four of them (dropped_end_dummy, open_guard_ring, swapped_units and old_track_order) rebuild the gallery and run ``make check`` in a copy, which is most of the faults time. The post amplifier and receiver configurations do not exist yet, so their corners, Monte Carlo and faults are not counted here.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``python3 -m taycell gds CELL``, one core):

.. list-table:: Magic build time of each gallery cell
   :header-rows: 1

   * - cell
     - seconds
   * - tc_ring_p
     - 0.67
   * - tc_ring_n
     - 0.63
   * - tc_ring_n40
     - 0.70
   * - tc_pair_n8
     - 0.81
   * - tc_pair_p16
     - 1.21
   * - tc_pair_p12
     - 1.41
   * - tc_pair_n2
     - 0.72
   * - tc_pair_p2
     - 0.72
   * - tc_tile_nwell
     - 0.80
