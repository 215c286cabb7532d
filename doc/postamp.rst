Post amplifier
==============

The post amplifier is the rail-to-rail operational amplifier of the receiver paper (section 4.2), built for
5 V from taycell primitives. It takes a 5 uA bias current, draws about 110 uA at tt and drives 100 kOhm in
parallel with 20 pF to within a few millivolts of either rail. This page describes the schematic. The
layout follows in a later issue, so every figure here is a schematic figure.

Circuit
-------

The input stage is a complementary pair: an nfet pair (pa_pair_n, 8 units of 20/2 um a side) and a pfet
pair (pa_pair_p, 16 units of 20/1 um a side), both in weak inversion. One 10 uA tail (MTAIL, four 8/6 um
units on the gate of the top mirror) feeds the pfet pair. The current switch MSW, whose gate sits on the
top cascode bias PCAS (1.40 to 1.62 V below VDD over the corners, pcas_below_vdd_v of the supply bench),
takes the tail as the common mode
rises past about 3.6 V and steers it through the 1:1 mirror MSM1 and MSM2 into the nfet pair. At tt the
switch carries 0.5 uA of the 10 uA at 3.5 V, 7.2 uA at 3.7 V and all of it from 3.9 V
(``signoff sim signoff/postamp.toml supply --corner tt --schematic --at vcm=3.0,3.5,3.7,3.9,4.1,4.3``),
so the 3.5 V level sits at the start of the transition. Near mid-supply only the pfet
pair is active, and at 4.5 V only the nfet pair, so the gm is that of one pair at 5 uA a side.

The pairs fold into a cascoded summing circuit made of two cascode mirrors whose mirror-to-cascode nodes
are ports (``nodes = "ports"``):

- pa_top, a pfet mirror 1:4:4 of 8/6 um units under 8/1 um cascodes, whose outputs are the two 20 uA top
  sources. The nfet pair's drains fold into its nodes X1 and X2 (FTL, FTR).
- pa_bottom, a 1:1 nfet mirror of four 8/6 um units a branch under 8/1 um cascodes, whose reference is the
  left branch. The pfet pair's drains fold into X0 and X1 (FBL, FBR), so each sink carries up to 25 uA.
  The mirror turns the left branch into the right one, which gives the single-ended output.

The right branch ends in the two output gates GP and GN, with the floating class-AB control between them:
MA1 (pfet) and MA2 (nfet), gated by the stacks MPB1 and MPB2 from VDD (PAB) and MNB1 and MNB2 from VSS
(NAB). The translinear loop VSG(MOP) + VSG(MA1) = VSG(MPB1) + VSG(MPB2) sets the output quiescent current,
because MA1 runs at the density of MPB2 and one output unit at that of MPB1. The left branch carries the
floating source MF1 and MF2, a copy of the control, so that the left branch sits near the voltages of
the right one. They are not equal: in the follower at tt NLT and NLB are at 3.96 V and 1.00 V against
3.90 V and 0.89 V at GP and GN, and MF1 and MF2 split their current 4.9 to 0.2 uA a unit where MA1 and MA2
split it 2.5 to 2.7 uA (an operating point of the loopgain bench, run once outside sign-off). The output
devices MOP (13 units of 10/1 um) and MON (13 units of 4/1 um) drive OUT from rail to rail.

The compensation is cascoded Miller. The array pa_comp holds two 3.5 pF capacitors (8 units of 14.6 um
each, in a common centroid with a dummy ring). Their bottom plates go to OUT and their top plates to the
right folding nodes FTR and FBR, the low-impedance sources of the summing cascodes, never to the output
gates. There is therefore no right-half-plane zero, and the second and third poles move with Cc.

The bias network is fed by IBIAS only. MIB is the diode of IBIAS, and its 2.5 uA units sink the top
mirror's 5 uA reference (MNTREF), the PCAS diode's current (MNPC) and the PAB stack's current (MNPAB). The
pfet sources on the top mirror's gate give the tail and the currents of the NCAS diode (MPNC) and the NAB
stack (MPNAB). PCAS and NCAS come from long diodes (MPC 2/4 um, MNC 1/4 um) that hold the top mirror about
0.3 V from VDD and the bottom mirror about 0.3 V from VSS, which keeps every cascode in saturation at every
corner with the output gates one VGS from their rails. The supply bench prints the right folding nodes'
distance from their rails (fold_top_v 0.27 to 0.40 V, fold_bottom_v 0.29 to 0.44 V over the corners at
2.5 V, ``signoff sim signoff/postamp.toml supply --schematic``).

Every branch of the bias network is a mirror of IBIAS, and PCAS takes its current from IBIAS directly, so
the bias has no state of zero current while IBIAS flows, and the block needs no start-up path. The first
schematic had one (MSU1 to MSU4), which the start-up bench showed to be redundant. It was removed (see
Start-up below).

Every pfet that can see more than 1 V has L of 1 um or less, or 4 um or more, because the kit's combined
pfet model sends drain current into the well at lengths in between (blocks/devices/well_current.csv).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - VDD
     - supply
     - 5 V
   * - VSS
     - supply
     - 0 V and the substrate
   * - INP, INN
     - input
     - non-inverting and inverting inputs, 0 V to 5 V
   * - OUT
     - output
     - rail-to-rail output
   * - IBIAS
     - input
     - 5 uA sourced into the pin

Sizing
------

blocks/postamp/sizing.py is the hand analysis. It reads the device tables of blocks/devices (gm/Id,
intrinsic gain, VDS,sat and Cgg of both 5 V devices at L of 0.5 to 6 um and at the seven corners, and the
kit's Pelgrom coefficients) and the MIM constants of the kit, and sizes the block from the budget of 110 uA
at tt (bias 20, tail 10, summing 40, output 40). It chooses three things:

- the output units, as many as the supply budget allows at one 2.5 uA stack unit each (13),
- the source units of the summing mirrors, the fewest whose offset shares keep the total at tt within
  2 mV with the bottom sinks saturated at every corner (VDS,sat at most 0.25 V, because NCAS holds the
  folding nodes about 0.3 V above VSS): two units a step of the top mirror's 1:4:4, and eight units a
  branch of the bottom mirror,
- nothing about Cc, which stays at two capacitors of 8 units of 14.6 um (3.48 pF each at tt).

It refuses a budget whose supply current passes the supply row at any corner or at the 4.5 V common mode
(where the output current rises with the ratio of the branch currents, 20 to 15 uA), a worst-corner phase
margin under 65 deg, and every pfet that can see more than 1 V with L between 1 and 4 um. It writes
blocks/postamp/sizes.toml, which the gallery includes and which make regenerates whenever the analysis
changes, so the schematic now and the layout later read the same sizes.

The phase margin uses the cascoded Miller pole model of the plan. The second and third poles are the roots
of Cs s^2 + gmc s + K, with K = gm_out gmc Cc / (C1 (CL + Cc)) and Cs = Cx + Cc CL / (CL + Cc), where C1 is
the output gates' capacitance, gmc the two summing cascodes and Cx the folding nodes. Far apart the roots
are the plan's p2 = gm_out Cc / (C1 (CL + Cc)) and p3 = gmc (CL + Cc) / (CL (Cx + Cc)). In this design p2
would lie above p3, and the two form a complex pair near 45 MHz (Q 2.65 at tt), which costs about 1 deg at
the unity-gain frequency. Reading them as two real poles would cost about 9 deg. The bottom mirror's gate
(20 MHz) and the left folding node (75 MHz) add doublets on the half of the signal that passes them.
tests/test_sizing.py runs the same small-signal values as a linear circuit in ngspice and holds the
analysis to its AC phase margin within 2 deg at tt.

The offset counts the pfet pair (0.95 mV), the top sources at 20 uA (1.04 mV) and the bottom sinks at
25 uA (1.27 mV), each source pair as its current-matching sigma times its current over the pair's gm,
1.89 mV in all. The headroom is the triode resistance of the output device at full gate drive (the gate
within 0.5 V of the far rail) times the load current at the edge (25.9 uA with the feedback resistor). The
output pfet of 130 um gives 3.5 mV at tt, and the high headroom would pass 0.15 V below 4.73 um at ff_hot,
27 times smaller.

.. list-table:: Sizes written by sizing.py (blocks/postamp/sizes.toml)
   :header-rows: 1

   * - device
     - kind
     - unit W/L (um)
     - units
   * - MIB
     - nfet
     - 4/4
     - 2
   * - MNTREF
     - nfet
     - 4/4
     - 2
   * - MNPC
     - nfet
     - 4/4
     - 1
   * - MNPAB
     - nfet
     - 4/4
     - 1
   * - MSM1
     - nfet
     - 4/4
     - 4
   * - MSM2
     - nfet
     - 4/4
     - 4
   * - MTAIL
     - pfet
     - 8/6
     - 4
   * - MPNC
     - pfet
     - 8/6
     - 1
   * - MPNAB
     - pfet
     - 8/6
     - 1
   * - MPC
     - pfet
     - 2/4
     - 1
   * - MNC
     - nfet
     - 1/4
     - 1
   * - MSW
     - pfet
     - 20/1
     - 1
   * - MA1
     - pfet
     - 4/1
     - 4
   * - MA2
     - nfet
     - 2/1
     - 4
   * - MF1
     - pfet
     - 4/1
     - 4
   * - MF2
     - nfet
     - 2/1
     - 4
   * - MPB1
     - pfet
     - 10/1
     - 1
   * - MPB2
     - pfet
     - 4/1
     - 1
   * - MNB1
     - nfet
     - 4/1
     - 1
   * - MNB2
     - nfet
     - 2/1
     - 1
   * - MOP
     - pfet
     - 10/1
     - 13
   * - MON
     - nfet
     - 4/1
     - 13

The placed cells are pa_pair_n and pa_pair_p (the gallery's tc_pair_n8 and tc_pair_p16 sizes), pa_top
(pfet 1:4:4, 8/6 um under 8/1 um, two units a step), pa_bottom (nfet 1:1, 8/6 um under 8/1 um, eight
units a branch) and pa_comp (two capacitors of eight 14.6 um units in two rows). All five are gallery
cells, signed off in signoff/primitives.toml.

Figures
-------

Every binding row is held on the schematic at all seven corners by ``signoff run signoff/postamp.toml``.
The benches are ngspice decks under benches/ with 100 kOhm to mid-supply in parallel with 20 pF. The
openloop bench holds the DC point with a 1 GH inductor from OUT to INN and 1 F from INN to ground. The
loopgain bench breaks the follower's loop between OUT and INN and takes the loop gain by Tian's method
from a voltage and a current injection. The swing bench ramps the input of the inverting amplifier of gain
-1 (1 MOhm resistors) from mid-supply past VSS and past VDD at 0.5 V/ms in a transient, because a DC sweep
of the closed loop needed gmin stepping at every point and took minutes. At tt it gives the same high
headroom as a DC sweep in 2 mV steps of the same schematic (2.28 mV against 2.27 mV, both decks run once
with ngspice outside sign-off on the netlist of commit 48d267e). Each bench prints one unit's current of
the tail, the switch, a top source and the output pfet, and the folding nodes and PCAS, so that a dead
branch or a collapsed cascode shows.

The table gives the hand analysis and the simulation side by side (prediction / simulation), from
``build/venv/bin/python blocks/postamp/sizing.py`` and ``signoff run signoff/postamp.toml``
(build/signoff/postamp/spec/values.csv) on commit 9a55e66. The offset sigma at tt is 1.89 mV predicted
and 1.46 mV simulated (40 mismatch samples). tests/test_handfigures.py holds each simulated figure at tt
to its band around the prediction (gain within 5 dB, UGF within a factor 1.5, phase margin within 10 deg,
headrooms within a factor 1.8, offset within 1.5, supply current within 1.25, and the noise figures of
the next section within 1.5).

.. list-table:: Predicted (hand analysis) and simulated (schematic) figures at 2.5 V common mode
   :header-rows: 1

   * - corner
     - gain dB
     - UGF MHz
     - PM deg
     - high mV
     - low mV
     - IDD uA
   * - tt
     - 122.0 / 120.2
     - 2.27 / 2.73
     - 84.8 / 82.3
     - 3.5 / 2.3
     - 3.1 / 1.8
     - 108.8 / 115.0
   * - tt_cold
     - 125.9 / 112.3
     - 2.85 / 3.36
     - 84.7 / 82.2
     - 2.5 / 1.8
     - 2.3 / 1.5
     - 109.3 / 115.6
   * - tt_hot
     - 116.8 / 105.3
     - 1.73 / 2.14
     - 85.0 / 82.1
     - 5.4 / 3.7
     - 4.9 / 2.8
     - 108.6 / 115.2
   * - ss_cold
     - 126.2 / 110.7
     - 2.52 / 2.95
     - 85.4 / 83.5
     - 2.4 / 1.9
     - 2.3 / 1.6
     - 109.0 / 114.7
   * - ss_hot
     - 117.0 / 115.6
     - 1.54 / 1.89
     - 85.6 / 83.3
     - 5.4 / 3.7
     - 4.9 / 2.9
     - 108.3 / 114.4
   * - ff_cold
     - 125.6 / 115.6
     - 3.24 / 3.85
     - 83.8 / 80.6
     - 2.5 / 1.8
     - 2.3 / 1.5
     - 109.6 / 116.6
   * - ff_hot
     - 116.4 / 99.4
     - 1.97 / 2.45
     - 84.2 / 80.5
     - 5.5 / 3.7
     - 4.9 / 2.7
     - 108.9 / 116.1


The analysis holds the figures at tt. Away from tt it misses the gain by up to 17 dB (ff_hot), because the
tables give the intrinsic gain at 1 V across the device and the summing mirrors run with 0.3 V to 0.5 V
across them, where the output resistance falls off hot. The simulated gain stays above 99 dB at every
corner.

With the input common mode at 0.5, 3.5 and 4.5 V (the levels rows of the same run) the least gain is
94.0 dB (ff_hot, 0.5 V), the least unity-gain frequency 1.72 MHz (ss_hot, 4.5 V), the least phase margin
77.6 deg (ff_cold, 4.5 V), and the greatest supply current 127 uA (ff_cold, 4.5 V), where the nfet pair
has the tail and the output current rises as the analysis predicts (121 uA).

Edge gain, CMRR and PSRR
------------------------

Three benches hold the stretch rows of the output edges, the common-mode rejection and the supply
rejection. All three run with 100 kOhm to mid-supply in parallel with 20 pF.

- edgegain is openloop with a DC source in series with the servo's inductor. The loop settles with OUT
  0.15 V below VDD (then 0.15 V above VSS) while INP stays at 2.5 V, and OUT lands within 0.1 mV of
  the target at every corner. The bench prints the gain at 1 Hz, the unity-gain frequency, and stage1,
  the gain from the input to the gate of the output device that the edge drives into its linear region
  (GP at the high edge, GN at the low one). It also prints the gm and gds of one unit of MOP and MON.
- cmrr is openloop at 1 kHz, run twice. In the common-mode run the servo's capacitor returns to a
  source that carries the input's AC, so that INN follows INP. cmrr_db is adm_db less acm_db.
- psrr is the unity-gain follower at 2.5 V with 1 V of AC on VDD and then on VSS, whose DC stays at 0 V.
  The figures are the supply's AC over the output's, in dB. The bias current is an ideal source from
  VDD, so the VDD figure leaves out whatever a real bias reference would pass on from its own supply.

.. list-table:: Edge gain, CMRR and PSRR, schematic (``signoff run signoff/postamp.toml`` on commit 4e9ed51)
   :header-rows: 1

   * - corner
     - high edge dB
     - low edge dB
     - UGF at the edges MHz
     - CMRR dB
     - PSRR VDD dB
     - PSRR VSS dB
   * - tt
     - 87.5
     - 104.2
     - 2.98 / 2.98
     - 127.6
     - 72.6
     - 72.6
   * - tt_cold
     - 92.6
     - 101.5
     - 3.76 / 3.75
     - 149.4
     - 76.4
     - 76.4
   * - tt_hot
     - 77.7
     - 79.0
     - 2.26 / 2.28
     - 114.6
     - 65.9
     - 65.9
   * - ss_cold
     - 92.8
     - 98.4
     - 3.32 / 3.31
     - 141.6
     - 76.0
     - 76.0
   * - ss_hot
     - 78.0
     - 84.1
     - 2.01 / 2.01
     - 118.2
     - 67.6
     - 67.6
   * - ff_cold
     - 92.6
     - 110.1
     - 4.29 / 4.27
     - 137.1
     - 76.2
     - 76.2
   * - ff_hot
     - 77.6
     - 75.0
     - 2.57 / 2.59
     - 111.4
     - 63.9
     - 63.8

The rows are stretch rows and gate nothing. CMRR meets 80 dB at every corner. The high edge misses
80 dB at the three hot corners, by up to 2.4 dB (ff_hot), and the low edge at tt_hot and ff_hot, by up
to 5.0 dB (ff_hot). PSRR misses at every corner, by 3.6 dB (tt_cold) to 16.2 dB (ff_hot, from VSS). The
UGF at the edges is within 3 % of the UGF at 2.5 V.

Gain at the edges
~~~~~~~~~~~~~~~~~

At either edge the output device that sources or sinks the load has 0.15 V across it and is in its
linear region. It carries the 23.5 uA of the load and also the floor current of the opposite device,
which the class-AB control holds at about 2.2 uA of channel current a unit (29 uA in all). Its gm/gds
is therefore low, and lowest hot, where the same current needs a larger overdrive. The gain splits
into stage1 and the output stage (the rest) as follows.

.. list-table:: Gain at the edges in two parts, dB (same run)
   :header-rows: 1

   * - corner
     - MOP gm/gds, high
     - stage1, high
     - output, high
     - MON gm/gds, low
     - stage1, low
     - output, low
   * - tt
     - 6.8
     - 69.9
     - 17.6
     - 6.5
     - 85.6
     - 18.5
   * - tt_cold
     - 11.6
     - 71.0
     - 21.6
     - 10.8
     - 78.7
     - 22.8
   * - tt_hot
     - 3.3
     - 65.8
     - 12.0
     - 3.4
     - 66.0
     - 12.9
   * - ss_cold
     - 11.6
     - 71.2
     - 21.6
     - 10.6
     - 75.8
     - 22.7
   * - ss_hot
     - 3.3
     - 66.2
     - 11.9
     - 3.3
     - 71.3
     - 12.8
   * - ff_cold
     - 11.7
     - 70.9
     - 21.6
     - 10.9
     - 87.3
     - 22.8
   * - ff_hot
     - 3.4
     - 65.6
     - 12.0
     - 3.4
     - 61.9
     - 13.1

The hot misses have two causes. The output stage loses 5.5 to 5.7 dB against tt, because gm/gds of the
output device halves. stage1 loses 3.8 to 4.3 dB at the high edge, as the first stage does at 2.5 V (the
gain there without MA2's impact ionization, below, is 5.0 to 7.4 dB lower hot than at tt). Lowering
the class-AB floor current would take the most current off the device in its linear region, but the
circuit is left as it is here.

The large spread of stage1 at the low edge (61.9 to 87.3 dB) comes from impact ionization in MA2, the
nfet of the class-AB control, which has about 3 V between GP and GN. Its substrate current leaves GP,
falls as GN rises, and so acts as a negative conductance on the high-impedance node. At 2.5 V it cancels
most of the node's conductance. studies/impact_ionization.py runs a bench again with a copy of the kit's
nfet_g5v0d10v5 whose alpha0 and alpha1 are zero in every bin, used for the named devices only. With MA2
on that copy the gain at 2.5 V falls at every corner, by 14.6 dB at tt, 19.1 dB at ss_hot and 3.1 to
8.6 dB at the other corners.

.. list-table:: Gain at 2.5 V with and without impact ionization in MA2, dB
   :header-rows: 1

   * - corner
     - kit model
     - MA2 without
   * - tt
     - 119.4
     - 104.8
   * - tt_cold
     - 112.9
     - 107.9
   * - tt_hot
     - 106.8
     - 98.7
   * - ss_cold
     - 111.5
     - 108.4
   * - ss_hot
     - 118.9
     - 99.8
   * - ff_cold
     - 115.9
     - 107.3
   * - ff_hot
     - 100.6
     - 97.4

The dc_gain row keeps its 90 dB either way, but its margin at tt and the hand analysis' agreement at tt
rest on this cancellation. At the edges it matters less. Without it the high edge reads 75.3 to 92.4 dB
and the low edge 76.8 to 93.2 dB over the corners, so the hot misses stay, and the low edge then misses
at ss_hot as well (79.0 dB).

One mend was tried. MA2, MF2 and MNB2 were made 4/2 um in place of 2/1 um, which keeps their W/L and so
the class-AB loop, and takes the alpha0/L part of the substrate current down by half. Against the tables
above, the gain at 2.5 V fell by 4.1 dB at tt (to 115.3 dB) and by 5.3 to 14.5 dB at the hot corners, and
rose by 3.7 to 14.1 dB at the cold ones. The least gain at 2.5 V was 95.3 dB (ff_hot) and the least levels
gain 91.3 dB (ff_hot, 0.5 V), 1.3 dB from the row. The high edge rose by 1.1 to 5.5 dB and met 80 dB at
every corner (80.6 dB at ss_hot). The low edge moved by 13.5 dB down (tt) to 19.3 dB up (tt_cold) and
missed at all three hot corners, by up to 8.2 dB (ff_hot). PSRR from VDD fell by 0.5 to 1.4 dB (``signoff
sim signoff/postamp.toml openloop supply psrr edgegain --schematic`` on the sizes of 4e9ed51 with that
change). The change was not kept, because it moves the hot misses from the high edge to the low one and
takes most of the levels row's margin. The voltage across MA2 is the distance between the output gates,
about 3 V, and no length of a 5 V device takes the substrate current away at that voltage.

We checked the edge gain at tt against the gain at 2.5 V scaled by the output stage. The bench run with
the edge at 2.5 V from each rail gives the operating point at mid-supply, and the ratio
13 (gm_MOP + gm_MON) / (13 (gds_MOP + gds_MON) + 1/100 kOhm) is 87.5 there, against 10.3 at the high edge
and 10.2 at the low edge. The gain should therefore fall by 18.6 dB to the high edge and 18.7 dB to the
low one, if stage1 does not change. With MA2 without impact ionization, that predicts 86.3 dB at the high
edge against 86.3 dB simulated, and 86.2 dB at the low edge against 87.3 dB. With the kit model as it is,
the prediction for the high edge is 100.9 dB against 87.5 dB, because the cancellation at GP that lifts
the gain at 2.5 V is mostly gone at the high edge. At the low edge it stays, and is a little stronger
than at mid-supply: the prediction is 100.8 dB against 104.2 dB, where the copy without impact
ionization reads 1.1 dB above its prediction.

CMRR
~~~~

Without mismatch the common-mode gain comes from the circuit's systematic asymmetry only, so CMRR is
above 110 dB at every corner. To check the figure's sense and scale, the bench takes a parameter skew
that drives INN 0.1 % harder than INP in the common-mode run, which must read 60 dB. It reads 60.0 dB at
tt (adm_db 69.5, acm_db 9.5). With 40 mismatch samples at tt, CMRR runs from 87.5 to 138.4 dB, with a
median of 97.9 dB. No sample is under 80 dB and 6 are under 90 dB. The pfet pair's own well gives most
of this margin. With the pair's bulk moved from SP to VDD in the same 40 decks, every sample reads 7.4 to
32.3 dB lower (9.2 dB in the median), from 78.3 to 118.5 dB with four samples under 80 dB. With the well
on VDD the common mode also moves the pair's source-to-body voltage, and the devices' mismatch turns part
of it into a differential signal. The row stays at the nominal corners.

PSRR
~~~~

The two figures agree to 0.1 dB at every corner. This is expected, because ripple on both supplies at once
is the same as an opposite common-mode ripple on the input, which the follower rejects. At 1 kHz the
supply reaches the output by two paths, of similar size at tt:

- The compensation. One capacitor returns to FTR, which follows VDD through PCAS, and the other to FBR,
  which follows VSS through NCAS. The loop holds OUT where the two capacitors' currents cancel the input
  pair's, so half of each rail's ripple is divided by the loop gain at 1 kHz. This predicts
  20 log(2 UGF / 1 kHz), 75.6 dB at tt.
- MA2's substrate current, which grows with the voltage across it and so with either supply. MF2, its
  copy in the left branch, does not cancel it.

With MA2 on the copy without impact ionization the figure is the compensation term alone, 0.1 to 0.3 dB
below it at every corner. Taking MF2 off the kit model as well changes it by less than 0.3 dB. The two
paths are in quadrature at 1 kHz. The compensation term lies 90 deg from the supply, because the loop
gain falls as 1/f there, and MA2's term is in phase with it. At tt the compensation passes 1.68e-4 of the
VDD ripple to OUT and MA2 another 1.75e-4, and together they give 2.34e-4 (72.6 dB) where their sum would
be 3.43e-4.

.. list-table:: PSRR from VDD at 1 kHz, dB
   :header-rows: 1

   * - corner
     - 20 log(2 UGF / 1 kHz)
     - MA2 without
     - kit model
   * - tt
     - 75.6
     - 75.5
     - 72.6
   * - tt_cold
     - 77.6
     - 77.5
     - 76.4
   * - tt_hot
     - 73.3
     - 73.0
     - 65.9
   * - ss_cold
     - 76.5
     - 76.4
     - 76.0
   * - ss_hot
     - 72.3
     - 72.0
     - 67.6
   * - ff_cold
     - 78.7
     - 78.6
     - 76.2
   * - ff_hot
     - 74.5
     - 74.2
     - 63.9

So the compensation alone keeps PSRR at 1 kHz under 80 dB at every corner. With the capacitors split
between FTR and FBR, 80 dB needs a UGF of 5 MHz. The substrate current of MA2 costs another 0.4 dB
(ss_cold) to 10.3 dB (ff_hot). To check the figure's sense, the bench takes a parameter leak that feeds a
fraction of the supplies' AC into INP, and with 1 % it must read 40 dB within 0.3 dB. It reads 39.9 dB
from VDD and 40.1 dB from VSS at tt. The two differ in opposite directions because the amplifier's own
ripple from VDD and from VSS is of opposite sign.

The figures of this section come from these commands, on commit 4e9ed51 and after
``signoff run signoff/postamp.toml`` (OUT is any empty folder):

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - operating point at mid-supply for the check
     - ``signoff sim signoff/postamp.toml edgegain --corner tt --schematic --at edge=0.15,2.5``
   * - without impact ionization in MA2
     - ``build/venv/bin/python studies/impact_ionization.py build/signoff/postamp/spec/BENCH/CORNER OUT XMA2``
       for openloop, edgegain and psrr, and on ``build/signoff/postamp.sim.edgegain/spec/edgegain/tt_edge_2.5``
   * - MF2 as well
     - the same with ``XMA2 XMF2`` on psrr
   * - the two paths at tt
     - the two psrr decks that the study writes at tt (OUT/as_is and OUT/without) run again with ngspice,
       printing the real and imaginary parts of v(out) / v(vdd)
   * - CMRR sense check
     - ``signoff sim signoff/postamp.toml cmrr --corner tt --schematic --at skew=1e-3``
   * - CMRR with mismatch
     - ``signoff sim signoff/postamp.toml cmrr --corner tt --schematic --samples 40``
   * - CMRR with the pair's well on VDD
     - each deck of that run (build/signoff/postamp.sim.cmrr/spec/cmrr/tt_sample_N) run again with ngspice,
       its cells.spice changed so that the 32 units of pa_pair_p take their bulk from a new port on VDD
   * - PSRR sense check
     - ``signoff sim signoff/postamp.toml psrr --corner tt --schematic --at leak=1e-2``

Noise
-----

The noise bench runs the unity-gain follower at 2.5 V with the load of the other benches, and ngspice's
.noise refers the noise at OUT to the input source. It prints the density at 1 kHz (vn_1k_v_rthz) and the
noise integrated from 1 Hz to 2 kHz on a 1 Hz grid (vn_rms_v). A second .noise run at 1 kHz writes every
device's contribution, and benches/noise_contributions.py lists them by device in the run's post.log. The
script fails the run when a source is negative or not a number, or when the devices do not add up to the
total, because the kit gives a fully-on nfet_g5v0d10v5 a negative channel thermal noise and the total
would then read low. No source was negative at any corner.

.. list-table:: Input-referred noise at 2.5 V, schematic (hand analysis / simulation at tt)
   :header-rows: 1

   * - corner
     - nV/rtHz at 1 kHz
     - uV rms, 1 Hz to 2 kHz
   * - tt
     - 136.4 / 109.7
     - 9.99 / 7.96
   * - tt_cold
     - 94.9
     - 6.92
   * - tt_hot
     - 131.4
     - 9.48
   * - ss_cold
     - 95.7
     - 6.98
   * - ss_hot
     - 132.1
     - 9.53
   * - ff_cold
     - 94.2
     - 6.87
   * - ff_hot
     - 130.9
     - 9.43

The simulated figures are from ``signoff run signoff/postamp.toml`` on commit 7928bb9
(build/signoff/postamp/spec/values.csv) and the hand figures from ``build/venv/bin/python
blocks/postamp/sizing.py`` on the same commit. The noise follows the temperature, because the kit's
flicker noise grows with kT, and hardly moves with the process corner.

The rows noise_density and noise_rms record the figures as stretch rows. Their limits come from the
receiver's budget of 150 uV rms at its output, of which R1 and R2 take about 70 uV. That leaves 8.2 uV rms
at the input of each of the three amplifiers, since the buffers' noise reaches the output times 9 and the
difference amplifier's times 10, or 183 nV/rtHz if the spectrum were flat. The integrated noise misses
8.2 uV at the three hot corners (9.43 to 9.53 uV). The density passes everywhere, but flicker noise
dominates this spectrum up to about 16 kHz, so its 1 kHz value lies below the flat-spectrum limit even
where the integral is over budget. noise_rms is therefore the row to watch.

.. list-table:: Largest contributions at 1 kHz at tt, referred to the input (post.log of the tt run above)
   :header-rows: 1

   * - device
     - units
     - share
     - flicker / white (1e-16 V^2/Hz)
   * - bottom sinks of the left branch (pa_bottom MM0)
     - 8
     - 44.1 %
     - 49.7 / 3.4
   * - bottom sinks of the right branch (pa_bottom MM1)
     - 8
     - 44.1 %
     - 49.7 / 3.4
   * - top sources of the right branch (pa_top MM2)
     - 8
     - 3.3 %
     - 3.2 / 0.8
   * - top sources of the left branch (pa_top MM1)
     - 8
     - 3.3 %
     - 3.2 / 0.8
   * - pfet pair, each side (pa_pair_p M1, M2)
     - 16
     - 2.5 %
     - 2.5 / 0.5
   * - bottom cascodes, each branch (pa_bottom MC0, MC1)
     - 8
     - 0.08 %
     - 0.10 / 0.0004

Every other device stays below 0.03 %, and flicker noise makes up 92 % of the density at 1 kHz. The
bottom sinks lead because each branch's sinks have 212 uS against 119 uS for one side of the pair, so
their gate noise power reaches the input times about 3.2, and because the nfet's NOIA is nearly nine
times the pfet's. Longer sinks would lower it, since their input-referred flicker noise falls with the
square of L in strong inversion, at the cost of the saturation voltage that the sizing holds to 0.25 V.
The top mirror's reference and the tail move both branches alike and cancel at the output. Before the
start-up path was removed, its device MSU4 sat in deep triode with its gate on NCAS, where the kit's
thermal noise can turn negative. Its contribution was positive at every corner (at most 6.5e-31 V^2/Hz,
ff_hot, on 7928bb9).

The hand figure sums the pfet pair, the top sources of pa_top's two outputs and the bottom sinks of
pa_bottom, each group on both sides. A group's gate noise is the channel thermal noise 4kT gamma / gm
with gamma of 2/3, plus the flicker noise of the kit's unified model (fnoimod = 1 in every bin of both
devices, whose KF is 0)::

    S = q^2 kT (NOIA + NOIB N + NOIC N^2) / (1e10 Cox^2 W L f^EF),  N = Cox Vdsat / 2q

taycell/noise.py reads NOIA, NOIB, NOIC, EF, TOXE and EPSROX from the kit's model cards and refuses a
device whose bins disagree. The gm and Vdsat come from the device tables at each group's current, and a
source's gate noise counts with (gm / gm1)^2. The integrated figure is the same spectrum integrated in
closed form. tests/test_handfigures.py holds both simulated figures at tt within a factor 1.5 of the
prediction. The hand figure is 1.24 times the simulated density and 1.25 times the integral. A factor of
1.20 of that is the pair's gm, which the tables give as 99.3 uS a side with the source on the well, while
the simulated pair, whose well sits on VDD above its source, has 119.2 uS (16 units of the bench's
gm_pair_unit_s). The unity-gain frequency misses by the same 1.20. The rest comes from the pfet's
carrier terms and from gamma, which the kit's thermal model (tnoimod = 1) puts near 0.4 for the pair and
near 1.4 for the sinks.

Common-mode range
-----------------

The icmr bench measures the open-loop unity-gain frequency at 21 input common modes, from 0 V to 5 V in
0.25 V steps, with the load of the openloop bench. Its servo feeds back OUT shifted by the common mode's
distance from mid-supply (a VCVS ahead of the 1 GOhm and 1 F low-pass into INN), so OUT stays at 2.5 V at
every point and only the input stage sees the common mode (within 12 uV of mid-supply at tt). Because Cc is
fixed, the unity-gain frequency follows the input stage's gm, and the gm variation is 100 (largest -
smallest) / largest unity-gain frequency of the 21 points.

The same deck ramps the common mode from 0 V to 5 V at 1 V/ms with the servo closed hard (1 Ohm, 1 fF) and
writes the current switch's drain current in 10 mV steps. We use a ramp because a DC sweep of the closed
loop needs gmin stepping at every point in the kit's compatibility mode. An earlier draft of the deck with
``dc Vin 0 5 0.01`` in place of the ramp took 109 s at tt against 8 s for the same draft with the ramp, and
both put the hand-over at 3.6518 V. The switch point (switch_vcm_v) is the common mode at which MSW first
carries half of its current at 5 V, interpolated between the two 10 mV points around the crossing. The
switch current is read by its instance name, which works on the schematic only.
benches/postamp_icmr_figures.py reads both files and prints the figures. It fails the run when a sweep
misses a point, does not reach 0 V or 5 V, or lets OUT stray more than 10 mV from mid-supply.

The figures below come from ``signoff sim -j 3 signoff/postamp.toml icmr --schematic`` on commit e1db3cb
(build/signoff/postamp.sim.icmr/spec/values.csv, and the switch current at 3.5 V from each corner's
switch.txt).

.. list-table:: Gm variation and switch point, schematic
   :header-rows: 1

   * - corner
     - gm variation %
     - largest UGF MHz (at V)
     - smallest UGF MHz (at V)
     - switch point V
     - switch at 3.5 V, % of its current at 5 V
   * - tt
     - 16.3
     - 3.015 (0)
     - 2.524 (3.5)
     - 3.652
     - 5.3
   * - tt_cold
     - 14.4
     - 3.676 (0)
     - 3.148 (3.5)
     - 3.579
     - 14.8
   * - tt_hot
     - 18.1
     - 2.364 (0)
     - 1.936 (4.0)
     - 3.772
     - 1.5
   * - ss_cold
     - 13.2
     - 3.229 (0)
     - 2.801 (3.25)
     - 3.531
     - 33.8
   * - ss_hot
     - 18.0
     - 2.083 (0)
     - 1.708 (4.0)
     - 3.721
     - 3.4
   * - ff_cold
     - 15.3
     - 4.215 (0)
     - 3.568 (3.5)
     - 3.627
     - 5.1
   * - ff_hot
     - 18.3
     - 2.703 (0)
     - 2.209 (4.25)
     - 3.823
     - 0.6

.. list-table:: Unity-gain frequency against input common mode, schematic (same run)
   :header-rows: 1

   * - common mode V
     - tt MHz
     - ff_hot MHz
   * - 0.00
     - 3.015
     - 2.703
   * - 0.25
     - 2.993
     - 2.684
   * - 0.50
     - 2.971
     - 2.664
   * - 0.75
     - 2.947
     - 2.643
   * - 1.00
     - 2.921
     - 2.620
   * - 1.25
     - 2.894
     - 2.596
   * - 1.50
     - 2.865
     - 2.570
   * - 1.75
     - 2.834
     - 2.542
   * - 2.00
     - 2.801
     - 2.512
   * - 2.25
     - 2.768
     - 2.482
   * - 2.50
     - 2.732
     - 2.450
   * - 2.75
     - 2.690
     - 2.414
   * - 3.00
     - 2.643
     - 2.374
   * - 3.25
     - 2.588
     - 2.327
   * - 3.50
     - 2.524
     - 2.270
   * - 3.75
     - 2.547
     - 2.236
   * - 4.00
     - 2.526
     - 2.214
   * - 4.25
     - 2.544
     - 2.209
   * - 4.50
     - 2.561
     - 2.221
   * - 4.75
     - 2.578
     - 2.235
   * - 5.00
     - 2.596
     - 2.250

The stretch row gm_variation (at most 15 %) is met at tt_cold and ss_cold and missed at the other five
corners, by up to 3.3 points at ff_hot. The sweep shows no dead zone and no collapse. The hand-over costs
about 2 % of gm at its steepest point (tt, 3.5 V), and the output stays at mid-supply throughout. The
variation is a slope that runs over the whole pfet range and has three causes, which
``build/venv/bin/python studies/postamp_icmr_cause.py OUT build/signoff/postamp.sim.icmr/spec/icmr/CORNER ...``
shows from the operating points of the same runs:

- The pfet pair sits in the well on VDD. At 0 V its sources are at 1.68 V (tt), 3.3 V of reverse bias
  to the well, which lowers its slope factor, and it runs at 24.1 S/A. At 3.25 V the sources are at
  4.37 V and its gm/Id is 21.6 S/A, 10 % less.
- The tail falls from 10.90 uA at 0 V to 10.46 uA at 3.25 V as MTAIL's source-drain voltage shrinks from
  3.3 V to 0.63 V. Once the switch has the tail, it holds SP at PCAS plus its own VSG (4.70 V at tt),
  which leaves MTAIL 0.30 V, right at its VDS,sat of 0.29 V. MTAIL is at the edge of saturation there
  at every corner, and the tail drops to 10.14 uA, 7 % below its value at 0 V.
- The nfet pair runs at 21.9 to 22.4 S/A from 4 V to 5 V at tt, close to the pfet pair at 2.5 V as the
  plan sized it, but 7 % to 9 % short of the pfet pair at 0 V. Hot, it falls further behind (16.6 S/A
  at 4 V against 19.0 S/A for the pfet pair at 0 V, ff_hot), so the smallest UGF moves to 4.0 V or
  4.25 V.

Per uS of input gm, the nfet pair's path also gives about 2 % less unity-gain frequency than the pfet
pair's (tt, 4.0 V against 3.25 V), which we have not traced.

.. list-table:: Input stage operating points, schematic (postamp_icmr_cause.py on the runs above)
   :header-rows: 1

   * - corner
     - tail uA, 0 V / 5 V
     - MTAIL VSD / VDS,sat at 5 V
     - pfet gm/Id S/A, 0 V / 3.25 V
     - nfet gm/Id S/A, 4 V / 5 V
     - gm variation % with the pfet bulk on S
   * - tt
     - 10.90 / 10.14
     - 0.302 / 0.293
     - 24.1 / 21.6
     - 21.9 / 22.4
     - 7.9
   * - tt_cold
     - 11.01 / 10.10
     - 0.249 / 0.248
     - 29.1 / 26.5
     - 28.1 / 28.7
     - 9.3
   * - tt_hot
     - 10.85 / 10.18
     - 0.368 / 0.352
     - 19.0 / 16.9
     - 16.6 / 16.9
     - 7.3
   * - ss_cold
     - 10.99 / 10.09
     - 0.251 / 0.250
     - 28.9 / 26.3
     - 28.1 / 28.7
     - 9.6
   * - ss_hot
     - 10.82 / 10.17
     - 0.371 / 0.355
     - 18.9 / 16.9
     - 16.6 / 16.9
     - 7.3
   * - ff_cold
     - 11.03 / 10.11
     - 0.247 / 0.246
     - 29.3 / 26.6
     - 28.1 / 28.7
     - 9.0
   * - ff_hot
     - 10.87 / 10.19
     - 0.364 / 0.349
     - 19.0 / 17.0
     - 16.6 / 16.9
     - 7.5

To meet 15 %, the largest unity-gain frequency may be at most 1.176 times the smallest. At ff_hot that
needs the largest (0 V) 3.9 % lower or the smallest 4.0 % higher, at tt_hot and ss_hot 3.5 % to 3.8 %, at
tt 1.5 % and at ff_cold 0.4 %. The study also runs the icmr bench on a copy of the netlist with the
pfet pair's bulk tied to its source, as the gallery's ``body = "source"`` pair draws it (last column).
That removes the first cause and gives 7.3 % to 9.6 % at every corner, with the largest UGF moving to
5 V and the switch point 0.09 V to 0.14 V higher. The schematic leaves out the capacitance of that well
on SP. The circuit and its sizes are unchanged here.

"taycell architecture" (section "The post amplifier") places the switch reference about 1.5 V below VDD
and gives no tolerance. The switch point lies 1.18 V to 1.47 V below VDD over the corners, so
switch_vcm_v is printed and has no row. Note that the 3.5 V point of the levels rows catches the
transition only at tt and the cold corners, where the switch carries 5 % to 34 % of its current at 5 V.
At the hot corners it carries at most 3.4 %, so that point still measures the pfet pair alone.

Compensation halved
-------------------

loopgain was run once outside CI on the schematic with 4 units a capacitor (a clone of commit 2cab281
with tests/faults/halved_compensation.patch applied, ``make build``, then
``signoff sim signoff/postamp.toml loopgain --corner tt --schematic`` and the same at ff_cold, tt_cold,
ss_cold and ff_hot). The analysis predicts 78.1 deg at tt and 75.7 deg at ff_cold, its worst corner, with
Cc/2.

.. list-table:: Phase margin with Cc/2, schematic
   :header-rows: 1

   * - corner
     - 2.5 V
     - 0.5 V
     - 3.5 V
     - 4.5 V
   * - tt
     - 70.5
     - 69.8
     - 67.9
     - 67.8
   * - ff_cold
     - 65.7
     - 65.4
     - 63.0
     - 62.7
   * - tt_cold
     - 69.8
     - 69.6
     - 66.6
     - 66.5
   * - ff_hot
     - 66.2
     - 65.5
     - 65.6
     - 65.3

The least is 62.7 deg (ff_cold, 4.5 V), above the 60 deg row, and the halved_compensation fault of
signoff/postamp.toml, which runs the phase_margin row, passes at every corner with the same figures. The
fault is therefore a listed miss in signoff/pending. The second and third poles move with Cc, which is the
case of BR-1, and Cc is not trimmed to make the fault fail. The analysis is 8 to 10 deg optimistic at Cc/2
and 2 to 4 deg at Cc. We have not traced which pole it leaves out.

The output pfet faults shrink MOP in the sizing. At 2 um (65 times smaller, past the 4.73 um that the
analysis prints) the high headroom is 0.198 V at ss_hot and 0.150 V at tt, and the fault is caught, as it
is at 1.3 um (100 times, 0.299 V at ss_hot). Ten times smaller (13 um) reaches 32 mV from VDD at ss_hot,
so that shrink is a listed miss.

Start-up
--------

The startup bench (benches/postamp_startup.sp) starts the unity-gain follower from a discharged circuit.
The transient runs with ``uic`` and no initial condition, so every node starts at 0 V and no operating
point is solved first. VDD ramps from 0 V to 5 V in 10 us or in 1 ms, and the 5 uA bias current rises in
1 us either before the ramp (at 1 us, with VDD starting at 6 us) or 5 us after it. The input is VDD/2, as
the receiver's buffers see it from their divider, and the load is 20 pF. 20 us after the supply and the
bias current are both up, the bench compares the output with the input and the supply current with the
settled current of an operating point solved at 5 V in the same deck. The rows startup_output (10 mV) and
startup_supply (10 %) hold all four cases at every corner. The bench integrates by Gear's method, because
with the trapezoidal rule the settled supply current alternated from one time step to the next by up to
27 % (ss_cold, bias after a 10 us ramp), which the mean of two steps showed to be numerical.

.. list-table:: Start-up, worst of the four cases (signoff run signoff/postamp.toml on e3a56a3)
   :header-rows: 1

   * - corner
     - output error mV
     - supply error %
   * - tt
     - 0.001
     - 0.0014
   * - tt_cold
     - 0.012
     - 0.0015
   * - tt_hot
     - 0.055
     - 0.0003
   * - ss_cold
     - 0.014
     - 0.0016
   * - ss_hot
     - 0.028
     - 0.0001
   * - ff_cold
     - 0.008
     - 0.0014
   * - ff_hot
     - 0.090
     - 0.0002

The output error is the follower's offset at the corner and is the same in all four cases. Read 10 us
after the supply and the bias current are up in place of 20 us, every case is still within 0.0014 % of the
settled current (each run's deck run once more by ngspice with the shorter wait).

The first schematic had a start-up path: MSU2 and MSU3 (two 0.42/20 um pfets) pulled a node high until
NCAS came up and MSU4 pulled it down, and meanwhile MSU1 pulled PCAS towards VSS. The bench was run on it
three times, and then once more without it. These runs read the figures 100 us after the supply and the
bias current were up (``signoff sim signoff/postamp.toml startup --schematic --at ramp=10e-6,1e-3 --at
ibias_first=1,0`` on the schematic of 2bf7033, then ngspice on each run's deck).

1. With the start-up path, every case at every corner settled within 0.09 mV and 0.0003 %.
2. With MSU1's gate tied to VSS in each run's netlist, so that the path could never act, every case at
   every corner settled again, with the same figures. Every bias branch is a mirror of IBIAS, so the bias
   cannot rest at zero current while IBIAS flows.
3. An operating point of that netlist at tt, started from a nodeset of the dead state (PCAS, TREF and PAB
   at VDD, NCAS, NAB and OUT at VSS), converged to the live state (115.0 uA, OUT at 2.5 V).
4. With VDD up and the bias current not yet there, the path held PCAS at 0.27 V and drew 97 uA
   (ss_cold). A receiver whose reference current is off would draw that in each amplifier.

The start-up path was therefore removed from the sizing and the schematic. That takes 2.1 uA off the supply
current (112.9 uA at tt), and the startup rows still hold at every corner in all four cases (the table
above). tests/test_startup_bench.py runs the deck on a stand-in that is live in the operating point and
dead in the transient. It reads 2.5 V and 95 %, so a bench that never leaves zero cannot pass. The same test
moves the stand-in's output and current just inside and just past each limit, in both directions.
