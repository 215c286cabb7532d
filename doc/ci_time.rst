CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of commit 1936a30 (the rewritten layout checks, with the wide and one-output mirrors and the three-resistor string in the gallery), with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME. The whole CI was run first, and then each step again on its own in the same clone.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - build from clean
     - ``make -j 2``
     - 20.8
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml -j 2``
     - 536.5
   * - our own checks
     - ``make check``
     - 12.7
   * - tests
     - ``python3 -m pytest -q``
     - 54.5
   * - whole CI
     - ``bash .ci/run`` with an empty HOME (``make test`` as it reports)
     - 763

The gallery sign-off holds 23 cells, the pair, mirror, resistor and capacitor benches at seven corners, fourteen Monte Carlo rows of 40 samples at tt, and eight planted faults. In the run on its own its spec check took 327 s and its faults 209 s; each fault rebuilds the gallery in a copy, and six of them run our own checks on it. The tests include one that builds tc_pair_n8 from a patched copy and extracts it (the listed miss of the checks), which took 22 s to 26 s in our runs. The post amplifier and receiver configurations do not exist yet, so their corners, Monte Carlo and faults are not counted here. With the gallery at about 13 minutes, the 45-minute plan leaves about 32 minutes for them.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``python3 -m taycell gds CELL``, one Magic process on one core, in the same clone). A unit like one drawn before is placed from the generator's cell rather than drawn again, which took tc_res_diff's 749 units from 49 s to 1.4 s when it was introduced.

.. list-table:: Magic build time of each gallery cell
   :header-rows: 1

   * - cell
     - seconds
   * - tc_ring_p
     - 0.59
   * - tc_ring_n
     - 0.57
   * - tc_ring_n40
     - 0.58
   * - tc_pair_p12
     - 0.59
   * - tc_pair_n8
     - 0.61
   * - tc_pair_p16
     - 0.65
   * - tc_pair_n2
     - 0.65
   * - tc_pair_p2
     - 0.58
   * - tc_tile_nwell
     - 0.60
   * - tc_mirror_n
     - 0.61
   * - tc_mirror_p
     - 0.65
   * - tc_mirror_n1
     - 0.58
   * - tc_mirror_p1
     - 0.57
   * - tc_mirror_n30
     - 0.59
   * - tc_mirror_p12
     - 0.57
   * - tc_pair_n2d
     - 0.61
   * - tc_pair_p2s
     - 0.81
   * - tc_res_pair2
     - 0.82
   * - tc_res_pair
     - 0.81
   * - tc_res_three
     - 0.70
   * - tc_res_diff
     - 2.13
   * - tc_cap_pair2
     - 0.66
   * - tc_cap_comp
     - 0.74
