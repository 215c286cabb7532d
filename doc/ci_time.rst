CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of commit 5c522ac (the post amplifier's schematic, benches, sizing and faults, its five primitive cells in the gallery, and tc_mirror_p1x), with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME. The whole CI was run first, and then each step again on its own in the same clone. The commits after 5c522ac add two printed node voltages to the post amplifier's benches and change documents only.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - build from clean, venv present
     - ``make -j 2 build``
     - 23.4
   * - post amplifier sign-off
     - ``signoff run signoff/postamp.toml -j 2``
     - 145.0
   * - gallery sign-off
     - ``signoff run signoff/primitives.toml -j 2``
     - 531.2
   * - our own checks
     - ``make check``
     - 18.4
   * - tests
     - ``build/venv/bin/python -m pytest -q``
     - 121.3
   * - whole CI
     - ``bash .ci/run`` with an empty HOME (``make test`` as it reports)
     - 956

The post amplifier's sign-off holds its five benches at seven corners, the levels rows at three more common modes (84 runs in all), one Monte Carlo row of 40 samples and four sizing faults, each of which reruns sizing.py and rebuilds in a copy. On its own its spec check took 63 s and its faults 81 s. The swing bench sweeps the inverting amplifier in a slow transient: as a DC sweep it took several minutes a corner. The gallery sign-off now holds 30 cells (the post amplifier's pa_pair_n, pa_pair_p, pa_top, pa_bottom and pa_comp, and tc_mirror_p1x), the same 41 rows and thirteen planted faults; on its own its spec check took 178 s and its faults 352 s. The whole CI also makes the venv and builds without -j, so it takes longer than the sum of the steps. With the two configurations at about 16 minutes, the 45-minute plan leaves about 29 minutes for the receiver and the layout of the block.

The noise bench adds seven runs at the 2.5 V common mode to the post amplifier's sign-off (91 in all) and
no fault. On a fresh clone of commit 84e13e9, built with ``make -j 2 build`` and pinned to two cores in
the same way, ``signoff run signoff/postamp.toml -j 2`` took 145.7 s on its own, its spec check 68 s and its
faults 77 s, which is within the spread of the earlier measurement. The other steps were not measured
again.

Each primitive is built by one Magic run of its script, against the plan's 5 s (``build/venv/bin/python -m taycell gds CELL``, one Magic process on one core, in the clone of e04ccb5; tc_mirror_n11 in the clone of d58060b, where tc_pair_n8 took 0.50 s and tc_res_diff 1.06 s; tc_mirror_p1x and the five pa_ cells in the checkout at 5c522ac). A unit like one drawn before is placed from the generator's cell rather than drawn again, which took tc_res_diff's 749 units from 49 s to 1.4 s when it was introduced.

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
   * - tc_mirror_p1x
     - 0.50
   * - pa_pair_n
     - 0.62
   * - pa_pair_p
     - 0.55
   * - pa_top
     - 0.58
   * - pa_bottom
     - 0.61
   * - pa_comp
     - 0.52
