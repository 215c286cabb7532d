CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of the commit that added the passive primitives, with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - build from clean
     - ``make -j 2``
     - 18.6
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml``
     - 481.7
   * - our own checks
     - ``make check``
     - 11.6
   * - tests
     - ``python3 -m pytest -q``
     - 41.8
   * - whole CI
     - ``bash .ci/run`` with an empty HOME
     - 590

The gallery sign-off holds 19 cells, the pair, mirror, resistor and capacitor benches at seven corners, eleven Monte Carlo rows of 40 samples at tt, and six planted faults. In the run of the whole CI its spec check took 345 s and its faults 123 s; the five faults that rebuild the gallery in a copy make up most of the latter. The post amplifier and receiver configurations do not exist yet, so their corners, Monte Carlo and faults are not counted here. With the gallery at about 10 minutes, the 45-minute plan leaves about 35 minutes for them.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``python3 -m taycell gds CELL``, one core):

.. list-table:: Magic build time of each gallery cell
   :header-rows: 1

   * - cell
     - seconds
   * - tc_ring_p
     - 0.97
   * - tc_ring_n
     - 1.07
   * - tc_ring_n40
     - 0.86
   * - tc_pair_p12
     - 1.55
   * - tc_pair_n8
     - 1.23
   * - tc_pair_p16
     - 1.73
   * - tc_pair_n2
     - 0.80
   * - tc_pair_p2
     - 0.98
   * - tc_tile_nwell
     - 0.90
   * - tc_mirror_n
     - 1.54
   * - tc_mirror_p
     - 1.49
   * - tc_mirror_n1
     - 1.52
   * - tc_mirror_p1
     - 1.00
   * - tc_pair_n2d
     - 0.65
   * - tc_pair_p2s
     - 0.69
   * - tc_res_pair2
     - 0.87
   * - tc_res_pair
     - 1.66
   * - tc_cap_pair2
     - 1.06
   * - tc_cap_comp
     - 1.58
