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
