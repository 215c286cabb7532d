CI time
=======

CI must finish within 60 minutes, and the plan is 45 minutes on 2 cores. Every issue that changes a sign-off run measures it again on 2 cores and updates this page. The times below were measured on a fresh clone of commit ff27f2a (the post amplifier with its start-up, edge gain, common-mode range, CMRR, PSRR and noise benches, the levels rows at five common modes, and five sizing faults), with every process pinned to two cores (``taskset -c 0,1``) and an empty HOME. The whole CI was run first, and then the post amplifier's sign-off again on its own in the same clone. The other rows are the figures that the whole run printed. The commits after ff27f2a change documents only.

.. list-table:: Measured times on 2 cores
   :header-rows: 1

   * - step
     - command
     - seconds
   * - post amplifier sign-off
     - ``signoff run signoff/postamp.toml -j 2``
     - 250.8
   * - gallery sign-off, spec and faults
     - ``signoff run signoff/primitives.toml -j 2`` within the whole CI
     - 175 and 324
   * - tests
     - ``build/venv/bin/python -m pytest -q`` within the whole CI
     - 96.4
   * - whole CI
     - ``bash .ci/run`` with an empty HOME (``make test`` as it reports)
     - 907

The post amplifier's sign-off now holds eleven benches at seven corners: openloop, loopgain and supply also at the five levels (0.5, 3.5, 3.75, 4.0 and 4.5 V), startup in four ramp cases, one Monte Carlo row of 40 samples and five sizing faults, each of which reruns sizing.py and rebuilds in a copy. On its own its spec check took 142 s and its faults 108 s, against 63 s and 81 s on 5c522ac. The startup bench is a transient of up to 1.03 ms at each corner and case, and the icmr bench runs 21 AC points and a 5 ms ramp a corner. The gallery sign-off holds the same 30 cells, 41 rows and thirteen planted faults. With the whole CI at about 15 minutes, the 45-minute plan leaves about 30 minutes for the receiver and the layout of the block.

The same CI on a fresh clone of 5ec6f21 (the same design and rows) with all eight cores took 459 s for ``make test``.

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
