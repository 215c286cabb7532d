CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of the commit that added the planted case crowded_jog (after the difference amplifier's string; the whole CI on the next commit, which changed only the docs), with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - build from clean
     - ``make -j 2``
     - 16.0
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml``
     - 491.6
   * - our own checks
     - ``make check``
     - 14.6
   * - tests
     - ``python3 -m pytest -q``
     - 44.0
   * - whole CI
     - ``bash .ci/run`` with an empty HOME
     - 563

The gallery sign-off holds 20 cells, the pair, mirror, resistor and capacitor benches at seven corners, fourteen Monte Carlo rows of 40 samples at tt, and seven planted faults. In this run its spec check took 312 s and its faults 178 s; each of the seven faults rebuilds the gallery in a copy, and five of them run our own checks on it. The post amplifier and receiver configurations do not exist yet, so their corners, Monte Carlo and faults are not counted here. With the gallery at about 9 minutes, the 45-minute plan leaves about 35 minutes for them.

Commit ce18296 added tc_res_three as a 21st cell. On that commit the gallery sign-off took 553 s and a Magic build of tc_res_three 0.8 s to 1.1 s (three runs). These were measured in a worktree on two cores of a machine shared with other jobs (``taskset -c 4,5``), not on a fresh clone, so they do not compare directly with the table. The whole CI was not run again.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``python3 -m taycell gds CELL``, one Magic process, in the same clone). A unit like one drawn before is now placed from the generator's cell rather than drawn again, which took tc_res_diff's 749 units from 49 s (measured the same way before the change) to 1.4 s:

.. list-table:: Magic build time of each gallery cell
   :header-rows: 1

   * - cell
     - seconds
   * - tc_ring_p
     - 0.64
   * - tc_ring_n
     - 0.61
   * - tc_ring_n40
     - 0.57
   * - tc_pair_p12
     - 0.67
   * - tc_pair_n8
     - 0.64
   * - tc_pair_p16
     - 0.58
   * - tc_pair_n2
     - 0.53
   * - tc_pair_p2
     - 0.63
   * - tc_tile_nwell
     - 0.59
   * - tc_mirror_n
     - 0.60
   * - tc_mirror_p
     - 0.56
   * - tc_mirror_n1
     - 0.58
   * - tc_mirror_p1
     - 0.58
   * - tc_pair_n2d
     - 0.58
   * - tc_pair_p2s
     - 0.58
   * - tc_res_pair2
     - 0.58
   * - tc_res_pair
     - 0.64
   * - tc_res_diff
     - 1.43
   * - tc_cap_pair2
     - 0.59
   * - tc_cap_comp
     - 0.65
