CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of commit d58060b (the checks that read dummies, rings and units from the layout, the 1:1 mirror tc_mirror_n11, five more planted faults, and the gallery that is drawn whole before it is accepted), with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME. The whole CI was run first, and then each step again on its own in the same clone.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - venv of the checkout
     - ``make install``
     - 4.7
   * - build from clean, venv present
     - ``make -j 2 build``
     - 16.6
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml -j 2``
     - 541.0
   * - our own checks
     - ``make check``
     - 14.5
   * - tests
     - ``build/venv/bin/python -m pytest -q``
     - 104.5
   * - whole CI
     - ``bash .ci/run`` with an empty HOME (``make test`` as it reports)
     - 588

The gallery sign-off holds 24 cells, the pair, mirror, resistor and capacitor benches at seven corners (41 rows), fourteen Monte Carlo rows of 40 samples at tt, and thirteen planted faults. In the run on its own its spec check took 186 s and its faults 355 s; each fault rebuilds the gallery in a copy, and eleven of them run our own checks on it. In the whole CI the same two took 165 s and 288 s. The tests include four that build a cell and extract it (tc_pair_n2 afresh, tc_pair_n8 from a patched copy, and a 1:1 nfet and pfet mirror from scratch galleries), and tests/test_make.py, which makes the project once and runs make on copies of it. The post amplifier and receiver configurations do not exist yet, so their corners, Monte Carlo and faults are not counted here. With the gallery at about 10 minutes, the 45-minute plan leaves about 35 minutes for them.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``build/venv/bin/python -m taycell gds CELL``, one Magic process on one core, in the clone of e04ccb5; tc_mirror_n11 in the clone of d58060b, where tc_pair_n8 took 0.50 s and tc_res_diff 1.06 s). A unit like one drawn before is placed from the generator's cell rather than drawn again, which took tc_res_diff's 749 units from 49 s to 1.4 s when it was introduced.

.. list-table:: Magic build time of each gallery cell
   :header-rows: 1

   * - cell
     - seconds
   * - tc_ring_p
     - 0.78
   * - tc_ring_n
     - 0.66
   * - tc_ring_n40
     - 0.57
   * - tc_pair_p12
     - 0.60
   * - tc_pair_n8
     - 0.56
   * - tc_pair_p16
     - 0.55
   * - tc_pair_n2
     - 0.61
   * - tc_pair_p2
     - 0.54
   * - tc_tile_nwell
     - 0.63
   * - tc_mirror_n
     - 0.66
   * - tc_mirror_p
     - 0.59
   * - tc_mirror_n1
     - 0.51
   * - tc_mirror_p1
     - 0.56
   * - tc_mirror_n30
     - 0.54
   * - tc_mirror_p12
     - 0.52
   * - tc_mirror_n11
     - 0.48
   * - tc_pair_n2d
     - 0.74
   * - tc_pair_p2s
     - 0.74
   * - tc_res_pair2
     - 0.73
   * - tc_res_pair
     - 0.68
   * - tc_res_three
     - 0.50
   * - tc_res_diff
     - 1.78
   * - tc_cap_pair2
     - 0.77
   * - tc_cap_comp
     - 0.79
