Gallery characterisation
========================

The two input pairs of the post amplifier are characterised in the gallery before the amplifier exists. Each bench drives one pair from an ideal 10 uA tail with the gates at a 2.5 V common mode, holds the drains at the far rail and applies a 1 V differential AC signal (0.5 V on each gate, in antiphase). The gm of one side is twice the AC drain current of side 1. The benches run on Magic's extracted netlists of tc_pair_n8 and tc_pair_p16 at the seven corners of the gallery.

.. list-table:: gm of one side at 5 uA, from ``signoff run signoff/primitives.toml`` (spec/values.csv of that run)
   :header-rows: 1

   * - corner
     - tc_pair_n8 (uS)
     - tc_pair_p16 (uS)
   * - tt
     - 105.6
     - 96.4
   * - tt_cold
     - 135.3
     - 109.0
   * - tt_hot
     - 80.0
     - 81.2
   * - ss_cold
     - 135.3
     - 132.2
   * - ss_hot
     - 79.9
     - 96.1
   * - ff_cold
     - 135.5
     - 109.2
   * - ff_hot
     - 80.1
     - 81.4

The rows pair_n8_gm and pair_p16_gm of the gallery configuration hold each pair to the gm that the plan assumes at ss and 125 C (70 uS for the nfet pair and 74 uS for the pfet pair). The worst corners are ss_hot for the nfet pair (79.9 uS) and tt_hot for the pfet pair (81.2 uS).

Hand check
----------

In weak inversion gm = Id / (n UT). Fitting n to the tt figure of the nfet pair gives n = 1.83, and the same n predicts 79.6 uS at 125 C and 135.9 uS at -40 C against 80.0 uS and 135.3 uS simulated, so the nfet pair sits in weak inversion at every corner and the figures have the right size and temperature sense. The pfet pair does not follow the same law as closely. With n = 2.01 fitted at tt, the prediction is 72.6 uS at tt_hot (81.2 uS simulated) and 124.1 uS at tt_cold (109.0 uS simulated). We read this as the pfet pair being nearer moderate inversion, where gm/Id depends less on temperature. The calculation was run on the values of the sign-off run above.

Tap reach
---------

LU.2 and LU.3 hold every diffusion within 15 um of a tap of its well. Each row of units sits between two tap bars, so a unit is reached from above and below as long as half its height plus the 0.6 um clearance stays within reach. Past that, tap columns are placed between the units. We plan to 14 um rather than 15 um because Magic does not measure the rule exactly. We drew tc_pair_p12 (12 units of 27.6/2.26 um pfet per side, 28.6 um tall) without columns and ran ``signoff run signoff/primitives.toml --only drc`` on it. Magic's full rules reported LU.3 in 24 places, although the middle of each diffusion is only 14.9 um from a bar. The same cell with 27.2 um units and no columns passed, as did 26.4 and 26.8 um. As built, tc_pair_p12 has one tap column in the middle of each row and passes, and so does tc_ring_n40, whose 40 by 40 um inner box is past the reach of its sides.

Common-centroid hand check
--------------------------

tc_pair_n2 has two units per side. Its nfet units of 5/1 um are 1.58 um wide and 5.88 um tall (probed from Magic's generator), so with the 0.3 um diffusion spacing the column pitch is 1.88 um. The rows start 0.6 um inside the ring, and the second row sits 7.68 um above the first (5.88 um of unit, twice 0.6 um of clearance and the 0.6 um tap bar). The gate of a unit lies at its middle, 0.79 um from its left edge and 2.94 um from its bottom. Counting the end dummies, the units sit in columns 1 and 2 of each row:

.. list-table:: Gate centres of tc_pair_n2 worked out from the pitch (um)
   :header-rows: 1

   * - unit
     - row, column
     - x
     - y
   * - M1_1
     - 0, 1
     - 0.6 + 1.88 + 0.79 = 3.27
     - 0.6 + 2.94 = 3.54
   * - M2_1
     - 0, 2
     - 0.6 + 3.76 + 0.79 = 5.15
     - 3.54
   * - M2_2
     - 1, 1
     - 3.27
     - 3.54 + 7.68 = 11.22
   * - M1_2
     - 1, 2
     - 5.15
     - 11.22

Both M1 and M2 therefore have their centroid at (4.21, 7.38) um, and the hand figure for the largest distance is 0 nm. ``make check`` reports 0.0 nm for tc_pair_n2, and the gate centres that KLayout reads from the GDS are the four above to the nanometre. The planted case swapped_units trades the first two units of the first row. By hand both M1 units then sit in column 2 and both M2 units in column 1, so the centroids lie one pitch apart, 1880 nm. The check reports 1880.0 nm for tc_pair_n2 under that patch.
