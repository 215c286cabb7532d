Post amplifier
==============

The post amplifier is the rail-to-rail operational amplifier of the receiver paper (section 4.2), built for
5 V from taycell primitives. It takes a 5 uA bias current, draws about 116 uA at tt and drives 100 kOhm in
parallel with 20 pF to within a few millivolts of either rail. This page describes the schematic. The
layout follows in a later issue, so every figure here is a schematic figure.

Circuit
-------

The input stage is a complementary pair: an nfet pair (pa_pair_n, 8 units of 20/2 um a side) and a pfet
pair (pa_pair_p, 16 units of 20/1 um a side), both in weak inversion. The pfet pair sits in a well of its
own tied to its source SP (``body = "source"``), so its gm does not change with the common mode through the
body effect. One 12.5 uA tail (MTAIL, five 8/6 um units on the gate of the top mirror) feeds the pfet pair.
The current switch MSW, whose gate sits on the top cascode bias PCAS (1.40 to 1.62 V below VDD over the
corners, pcas_below_vdd_v of the supply bench), takes the tail as the common mode rises past about 3.7 V
and steers it through the 1:1 mirror MSM1 and MSM2 into the nfet pair. At tt the switch carries 0.02 uA of
the tail at 3.5 V, 2.8 uA at 3.7 V and 11.8 uA at 3.9 V, and its half-way point lies between 3.62 V (ss_cold)
and 3.96 V (ff_hot) (switch.txt and switch_vcm_v of the icmr bench, ``signoff run signoff/postamp.toml`` on
4e9ed51). The levels rows therefore run at 3.5, 3.75 and 4.0 V as well as at 0.5 and 4.5 V. Near
mid-supply only the pfet pair is active, and at 4.5 V only the nfet pair, so the gm is that of one pair at
6.25 uA a side.

The pairs fold into a cascoded summing circuit made of two cascode mirrors whose mirror-to-cascode nodes
are ports (``nodes = "ports"``):

- pa_top, a pfet mirror 1:4:4 of 8/6 um units under 8/1 um cascodes, whose outputs are the two 20 uA top
  sources. The nfet pair's drains fold into its nodes X1 and X2 (FTL, FTR).
- pa_bottom, a 1:1 nfet mirror of eight 8/6 um units a branch under 8/1 um cascodes, whose reference is the
  left branch. The pfet pair's drains fold into X0 and X1 (FBL, FBR), so each sink carries up to 26 uA.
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
2.5 V, supply bench of ``signoff run signoff/postamp.toml`` on 4e9ed51).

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
     - 5.0 V (every figure is held at 5.0 V, and no supply tolerance is characterised)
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
kit's Pelgrom coefficients) and the MIM constants of the kit, and sizes the block from the budget of
112.5 uA at tt (bias 20, tail 12.5, summing 40, output 40). It chooses three things:

- the output units, as many as the supply budget allows at one 2.5 uA stack unit each (13),
- the source units of the summing mirrors, the fewest whose offset shares keep the total at tt within
  2 mV with the bottom sinks saturated at every corner (VDS,sat at most 0.25 V, because NCAS holds the
  folding nodes about 0.3 V above VSS): two units a step of the top mirror's 1:4:4, and eight units a
  branch of the bottom mirror,
- nothing about Cc, which stays at two capacitors of 8 units of 14.6 um (3.48 pF each at tt).

It refuses a budget whose supply current passes the supply row at any corner or at the 4.5 V common mode
(where the output current rises with the ratio of the branch currents, 20 to 13.75 uA), a worst-corner phase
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

The offset counts the pfet pair (0.95 mV), the top sources at 20 uA (0.83 mV) and the bottom sinks at
26.25 uA (1.05 mV), each source pair as its current-matching sigma times its current over the pair's gm,
1.64 mV in all. The headroom is the triode resistance of the output device at full gate drive (the gate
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
     - 5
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

The placed cells are pa_pair_n and pa_pair_p (the sizes of the gallery's tc_pair_n8 and tc_pair_p16, and
pa_pair_p in a well of its own on its source), pa_top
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
(build/signoff/postamp/spec/values.csv) on commit 4e9ed51. The offset sigma at tt is 1.64 mV predicted
and 1.51 mV simulated (40 mismatch samples). tests/test_handfigures.py holds each simulated figure at tt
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
     - 123.1 / 119.4
     - 2.82 / 3.02
     - 83.6 / 81.7
     - 3.5 / 2.3
     - 3.1 / 1.8
     - 109.7 / 115.7
   * - tt_cold
     - 127.0 / 112.9
     - 3.53 / 3.79
     - 83.5 / 81.5
     - 2.5 / 1.8
     - 2.3 / 1.5
     - 109.5 / 115.7
   * - tt_hot
     - 117.8 / 106.8
     - 2.16 / 2.32
     - 83.8 / 81.6
     - 5.4 / 3.6
     - 4.9 / 2.7
     - 110.0 / 116.3
   * - ss_cold
     - 127.3 / 111.5
     - 3.12 / 3.34
     - 84.3 / 82.9
     - 2.4 / 1.9
     - 2.3 / 1.4
     - 109.3 / 115.0
   * - ss_hot
     - 118.1 / 118.9
     - 1.91 / 2.05
     - 84.6 / 82.9
     - 5.4 / 3.6
     - 4.9 / 2.8
     - 109.7 / 115.6
   * - ff_cold
     - 126.7 / 115.9
     - 4.02 / 4.32
     - 82.5 / 79.7
     - 2.5 / 1.8
     - 2.3 / 1.3
     - 109.8 / 116.4
   * - ff_hot
     - 117.5 / 100.6
     - 2.46 / 2.65
     - 82.9 / 79.9
     - 5.5 / 3.6
     - 4.9 / 2.6
     - 110.3 / 117.0

The analysis holds the figures at tt. Away from tt it misses the gain by up to 17 dB (ff_hot), because the
tables give the intrinsic gain at 1 V across the device and the summing mirrors run with 0.3 V to 0.5 V
across them, where the output resistance falls off hot. The simulated gain stays above 100 dB at every
corner. Its sign does not hold. At the hot corners, and at tt with the output near VSS or the input
common mode at VDD, the open-loop gain at low frequency is inverted (a right-half-plane pole), because
the impact ionization of MA2 outweighs the conductance of the gain node. Loops with resistive feedback,
as in the receiver, are stable and accurate, but the block must not be used open loop or behind feedback
that rolls off at very low frequency. The gain's agreement at tt leans on the kit's impact ionization in
MA2, which lifts the simulated gain by 14.6 dB there (section Edge gain, CMRR and PSRR), so the gain band
of the hand-figure test is met partly for a reason that the analysis does not model.

With the input common mode at 0.5, 3.5, 3.75, 4.0 and 4.5 V (the levels rows of the same run) the least
gain is 94.9 dB (ff_hot, 0.5 V), the least unity-gain frequency 2.01 MHz (ss_hot, 3.5 V), the least phase
margin 73.2 deg (ff_cold, 3.75 V, in the switch's transition), and the greatest supply current 130 uA
(ff_hot, 4.5 V), where the nfet pair has the tail and the output current rises as the analysis predicts
(127 uA).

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
most of the node's conductance at tt, and more than all of it at the hot corners, where the open-loop
gain changes sign. studies/impact_ionization.py runs a bench again with a copy of the kit's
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
     - 113.4 / 102.7
     - 8.30 / 7.46
   * - tt_cold
     - 87.2
     - 6.36
   * - tt_hot
     - 125.3
     - 9.05
   * - ss_cold
     - 87.6
     - 6.39
   * - ss_hot
     - 125.5
     - 9.07
   * - ff_cold
     - 86.9
     - 6.34
   * - ff_hot
     - 125.2
     - 9.03

The simulated figures are from ``signoff sim -j 3 signoff/postamp.toml noise --schematic`` on commit 4e9ed51
(build/signoff/postamp.sim.noise/spec), which gives the same values as ``signoff run signoff/postamp.toml``
on that commit, and the hand figures from ``build/venv/bin/python blocks/postamp/sizing.py`` on the same
commit. The noise follows the temperature, because the kit's flicker noise grows with kT, and hardly moves
with the process corner. The density is 4 % to 9 % lower than before the pfet pair had a well of its own
(109.7 nV/rtHz at tt on 7928bb9), because at tt the pair's gm rose by 10 % and the bottom sinks' by only
2.5 %.

The rows noise_density and noise_rms record the figures as stretch rows. Their limits come from the
receiver's budget of 150 uV rms at its output, of which R1 and R2 take about 70 uV. That leaves 8.2 uV rms
at the input of each of the three amplifiers, since the buffers' noise reaches the output times 9 and the
difference amplifier's times 10, or 183 nV/rtHz if the spectrum were flat. The integrated noise misses
8.2 uV at the three hot corners, by 0.83 uV (ff_hot, 9.03 uV) to 0.87 uV (ss_hot, 9.07 uV), about 10 %,
and meets it at the other four. The density passes everywhere, but flicker noise dominates this spectrum
up to about 17 kHz at tt, so its 1 kHz value lies below the flat-spectrum limit even where the integral is
over budget. noise_rms is therefore the row to watch.

.. list-table:: Largest contributions at 1 kHz at tt, referred to the input (post.log of the tt run above)
   :header-rows: 1

   * - device
     - units
     - share
     - flicker / white (1e-16 V^2/Hz)
   * - bottom sinks of the left branch (pa_bottom MM0)
     - 8
     - 43.8 %
     - 43.3 / 2.9
   * - bottom sinks of the right branch (pa_bottom MM1)
     - 8
     - 43.8 %
     - 43.3 / 2.9
   * - top sources of the right branch (pa_top MM2)
     - 8
     - 3.1 %
     - 2.6 / 0.6
   * - top sources of the left branch (pa_top MM1)
     - 8
     - 3.1 %
     - 2.6 / 0.6
   * - pfet pair, each side (pa_pair_p M1, M2)
     - 16
     - 3.0 %
     - 2.7 / 0.4
   * - bottom cascodes, each branch (pa_bottom MC0, MC1)
     - 8
     - 0.10 %
     - 0.10 / 0.0004

Every other device stays below 0.02 %, and flicker noise makes up 92 % of the density at 1 kHz. The
bottom sinks lead because each branch's sinks have 217 uS against 131 uS for one side of the pair, so
their gate noise power reaches the input times about 2.7, and because the nfet's NOIA is nearly nine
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
prediction. The hand figure is 1.10 times the simulated density and 1.11 times the integral.

Most of that is still the pair's gm, but no longer its body bias. The tables are measured with the source
on the well, as the pair is now drawn, and give 19.74 S/A at the pair's current against 19.77 S/A for the
simulated pair. The analysis takes the tail at 12.5 uA, though, and the simulated tail carries 13.3 uA
(2.66 uA a unit). The top mirror's units run 2.3 % above 2.5 uA, and MTAIL, with 1.55 V across it
against their 0.33 V, carries 3.9 % more than they do. The pair therefore has 131.4 uS a side (16 units of
the bench's gm_pair_unit_s) against 123.4 uS in the analysis, a factor of 1.065, where the well on VDD
gave 1.20 on 7928bb9. The unity-gain frequency misses by about the same factor (2.82 MHz against
3.02 MHz for unity_gain_frequency at tt). The remaining 4 % of the density comes mostly from the flicker
and thermal terms. Referred to the gate
with the simulated gm, the hand formula puts each group's flicker noise 10 % (pair and sinks) to 12 % (top
sources) above the kit's, and the kit's thermal model (tnoimod = 1) gives gamma of 0.36 for the pair and
1.38 for the sinks in place of 2/3. The gm and currents of the sinks, the top sources and the tail come
from an operating point of the tt run's deck, run once with ngspice outside sign-off.

Common-mode range
-----------------

The icmr bench measures the open-loop unity-gain frequency at 21 input common modes, from 0 V to 5 V in
0.25 V steps, with the load of the openloop bench. Its servo feeds back OUT shifted by the common mode's
distance from mid-supply (a VCVS ahead of the 1 GOhm and 1 F low-pass into INN), so OUT stays at 2.5 V at
every point and only the input stage sees the common mode (within 5 uV of mid-supply at tt and 82 uV at
ff_hot). Because Cc is fixed, the unity-gain frequency follows the input stage's gm, and the gm variation
is 100 (largest - smallest) / largest unity-gain frequency of the 21 points.

The same deck ramps the common mode from 0 V to 5 V at 1 V/ms with the servo closed hard (1 Ohm, 1 fF) and
writes the current switch's drain current in 10 mV steps. We use a ramp because a DC sweep of the closed
loop needs gmin stepping at every point in the kit's compatibility mode. The tt run's deck on 4e9ed51,
cut down to this part, took 127 s with ``dc Vcm 0 5 0.01`` in place of the ramp and 1.0 s with the ramp,
and the two put the switch point at 3.76192 V and 3.76194 V (each deck run once with ngspice outside
sign-off, and read by the figures script below). The switch point (switch_vcm_v) is the common mode at
which MSW first carries half of its current at 5 V, interpolated between the two 10 mV points around the
crossing. The switch current is read by its instance name, which works on the schematic only.
benches/postamp_icmr_figures.py reads both files and prints the figures. It fails the run when a sweep
misses a point, does not reach 0 V or 5 V, or lets OUT stray more than 10 mV from mid-supply.

The figures below come from ``signoff sim -j 3 signoff/postamp.toml icmr --schematic`` on commit 4e9ed51
(build/signoff/postamp.sim.icmr/spec/values.csv, and the switch currents at 3.5 V, 3.75 V and 4.0 V from
each corner's switch.txt). ``signoff run signoff/postamp.toml`` on the same commit gives the same values.

.. list-table:: Gm variation and switch point, schematic
   :header-rows: 1

   * - corner
     - gm variation %
     - largest UGF MHz (at V)
     - smallest UGF MHz (at V)
     - switch point V
     - switch at 3.5 / 3.75 / 4.0 V, % of its current at 5 V
   * - tt
     - 6.6
     - 3.154 (5)
     - 2.946 (3.5)
     - 3.762
     - 0.1 / 44.2 / 99.3
   * - tt_cold
     - 8.1
     - 4.006 (5)
     - 3.682 (3.5)
     - 3.671
     - 0.6 / 87.2 / 100.0
   * - tt_hot
     - 6.0
     - 2.412 (5)
     - 2.268 (3.75)
     - 3.907
     - 0.0 / 6.1 / 80.6
   * - ss_cold
     - 8.3
     - 3.547 (5)
     - 3.253 (3.5)
     - 3.624
     - 3.2 / 95.9 / 100.0
   * - ss_hot
     - 6.0
     - 2.136 (5)
     - 2.007 (3.5)
     - 3.857
     - 0.1 / 14.4 / 90.0
   * - ff_cold
     - 7.6
     - 4.555 (5)
     - 4.210 (3.5)
     - 3.718
     - 0.1 / 68.2 / 99.9
   * - ff_hot
     - 6.3
     - 2.746 (0)
     - 2.572 (3.75)
     - 3.956
     - 0.0 / 2.3 / 66.1

.. list-table:: Unity-gain frequency against input common mode, schematic (same run)
   :header-rows: 1

   * - common mode V
     - tt MHz
     - ss_cold MHz
   * - 0.00
     - 3.153
     - 3.512
   * - 0.25
     - 3.140
     - 3.495
   * - 0.50
     - 3.127
     - 3.478
   * - 0.75
     - 3.113
     - 3.461
   * - 1.00
     - 3.100
     - 3.444
   * - 1.25
     - 3.086
     - 3.427
   * - 1.50
     - 3.072
     - 3.410
   * - 1.75
     - 3.059
     - 3.393
   * - 2.00
     - 3.045
     - 3.376
   * - 2.25
     - 3.031
     - 3.358
   * - 2.50
     - 3.017
     - 3.341
   * - 2.75
     - 3.003
     - 3.323
   * - 3.00
     - 2.988
     - 3.304
   * - 3.25
     - 2.971
     - 3.282
   * - 3.50
     - 2.946
     - 3.253
   * - 3.75
     - 3.082
     - 3.478
   * - 4.00
     - 3.098
     - 3.476
   * - 4.25
     - 3.111
     - 3.497
   * - 4.50
     - 3.128
     - 3.517
   * - 4.75
     - 3.143
     - 3.534
   * - 5.00
     - 3.154
     - 3.547

The stretch row gm_variation (at most 15 %) is met at every corner, from 6.0 % (tt_hot) to 8.3 % (ss_cold,
the corner in the second table), which leaves 6.7 points in hand. On e1db3cb, with the pair's well on VDD
and a 10 uA tail, it was met at tt_cold and ss_cold only, with 13.2 % to 18.3 %. The sweep shows no dead
zone and no collapse, and the output stays at mid-supply throughout. The two ends of the range now agree to
within 1 % (the largest UGF is at 5 V at six corners and at 0 V at ff_hot), and the smallest lies at 3.5 V,
or at 3.75 V at tt_hot and ff_hot, where the transition starts later. What is left of the variation is a
slope over the pfet pair's range, which
``build/venv/bin/python studies/postamp_icmr_cause.py OUT build/signoff/postamp.sim.icmr/spec/icmr/CORNER ...``
shows from the operating points of the same runs:

- The tail falls as MTAIL's source-drain voltage shrinks. At tt it carries 13.76 uA at 0 V, with 4.04 V
  across it, and 13.05 uA at 3.5 V, with 0.56 V, 5.2 % less (4.3 % to 6.3 % over the corners). MTAIL
  (five 8/6 um units) has no cascode, so its current follows its voltage.
- The pfet pair's gm/Id falls by 1.0 % to 1.4 % over the same range (19.97 to 19.71 S/A at tt) as its
  source-drain voltage grows. Its body effect, which took 10 % off its gm/Id between 0 V and 3.25 V on
  e1db3cb, is gone, because the well now sits on SP.

Over the pfet range the unity-gain frequency follows the pair's gm closely: 22.93 kHz per uS at 0 V and
22.94 kHz per uS at 3.5 V at tt, within 0.3 % of 1 / (2 pi Cc) for the analysis' 6.96 pF. The two causes
together take 5.7 % to 7.5 % off the unity-gain frequency between 0 V and the smallest point.

At the nfet end the tail is lower still. Once the switch has it, it holds SP at PCAS plus its own VSG
(4.71 V at tt), which leaves MTAIL just under its VDS,sat at every corner, and the tail is 12.50 to
12.65 uA. The nfet pair makes up for it with a higher gm/Id (22.24 S/A at 5 V against 19.97 S/A for the
pfet pair at 0 V, tt), so the input stage has 3.3 % to 5.0 % more gm at 5 V than at 0 V. Per uS of input
gm, however, the nfet pair's path gives 2.9 % to 4.3 % less unity-gain frequency than the pfet pair's (last
column), which we have not traced, and the two ends come out within 1 % of each other. The hand-over
itself costs little. From 3.5 V to 3.75 V the unity-gain frequency rises at five corners and falls by
0.2 % at tt_hot and 0.8 % at ff_hot, where the switch carries 6 % and 2 % of its full current at 3.75 V
and the tail falls faster as SP nears VDD.

.. list-table:: Input stage operating points, schematic (postamp_icmr_cause.py on the runs above)
   :header-rows: 1

   * - corner
     - tail uA, 0 V / 3.5 V / 5 V
     - MTAIL VSD / VDS,sat at 5 V
     - pfet gm/Id S/A, 0 V / 3.5 V
     - nfet gm/Id S/A, 4.5 V / 5 V
     - UGF per uS of gm, kHz, 0 V / 5 V
   * - tt
     - 13.76 / 13.05 / 12.57
     - 0.288 / 0.293
     - 19.97 / 19.71
     - 22.03 / 22.24
     - 22.93 / 22.14
   * - tt_cold
     - 13.91 / 13.06 / 12.51
     - 0.238 / 0.248
     - 24.89 / 24.58
     - 28.24 / 28.52
     - 22.96 / 22.06
   * - tt_hot
     - 13.68 / 13.08 / 12.64
     - 0.351 / 0.352
     - 15.32 / 15.16
     - 16.68 / 16.82
     - 22.97 / 22.24
   * - ss_cold
     - 13.88 / 13.01 / 12.50
     - 0.240 / 0.250
     - 24.85 / 24.57
     - 28.22 / 28.49
     - 20.35 / 19.57
   * - ss_hot
     - 13.64 / 13.05 / 12.63
     - 0.355 / 0.355
     - 15.33 / 15.17
     - 16.67 / 16.81
     - 20.33 / 19.74
   * - ff_cold
     - 13.94 / 13.11 / 12.52
     - 0.236 / 0.246
     - 24.94 / 24.60
     - 28.27 / 28.54
     - 26.15 / 25.03
   * - ff_hot
     - 13.71 / 13.11 / 12.65
     - 0.348 / 0.349
     - 15.30 / 15.14
     - 16.69 / 16.84
     - 26.16 / 25.23

The study used to run the icmr bench once more with the pfet pair's bulk tied to its source. The pair is
drawn that way now, so that rerun was taken out of the study and its tests. On e1db3cb it predicted 7.3 %
to 9.6 % with the old tail, the largest UGF at 5 V and the switch point 0.09 V to 0.14 V higher. On
4e9ed51, which also has the larger tail, the switch point is 0.09 V to 0.14 V higher than on e1db3cb. The
schematic leaves out the capacitance of the pair's well to the substrate, which now hangs on SP.

"taycell architecture" (section "The post amplifier") places the switch reference about 1.5 V below VDD
and gives no tolerance. The switch point lies 1.04 V to 1.38 V below VDD over the corners, so
switch_vcm_v is printed and has no row. The levels rows run at 3.5 V, 3.75 V and 4.0 V to follow the
transition. At 3.5 V the switch carries at most 3.2 % of its current at 5 V (ss_cold), so that point
measures the pfet pair alone at every corner. At 3.75 V it carries 2.3 % (ff_hot) to 95.9 % (ss_cold), and
at 4.0 V 66 % (ff_hot) to 100 %, so at every corner one of the two points lies in the transition.

The pair's well and the tail were mended in two steps, each run through ``signoff run
signoff/postamp.toml`` on the schematic (outside CI, into a scratch folder):

1. The pfet pair in a well of its own on SP, with the 10 uA tail. The gm variation fell to 7.3 % to 9.6 %,
   but the pair lost the gm that the reverse body bias had given it: the least gain fell from 99.4 to
   98.2 dB, the least unity-gain frequency from 1.89 to 1.65 MHz, the least levels gain to 92.6 dB, and the
   input noise rose to 8.94 uV rms at tt and 10.9 uV at the hot corners, which would also have taken the
   receiver's noise past its budget at tt.
2. The same with the tail at 12.5 uA (five MTAIL units in place of four), which is the design now
   (4e9ed51). The gm variation is 6.0 % to 8.3 %, the least gain 100.6 dB, the least unity-gain frequency
   2.05 MHz, and the noise 7.46 uV rms at tt and 9.07 uV at most. The supply current rose by 2.8 uA at tt
   (115.7 uA), well inside the 150 uA row.

Compensation halved
-------------------

loopgain was run once outside CI on the schematic with 4 units a capacitor (a clone of commit 4e9ed51 with
tests/faults/halved_compensation.patch applied, ``make build``, then ``signoff sim signoff/postamp.toml
loopgain --schematic --at vcm=0.5,2.5,3.5,3.75,4.0,4.5``). The analysis predicts 75.4 deg at tt and
72.6 deg at ff_cold, its worst corner, with Cc/2 at 2.5 V.

.. list-table:: Phase margin in degrees with Cc/2, schematic
   :header-rows: 1

   * - corner
     - 2.5 V
     - 0.5 V
     - 3.5 V
     - 3.75 V
     - 4 V
     - 4.5 V
   * - tt
     - 68.7
     - 68.8
     - 66.8
     - 60.0
     - 62.7
     - 62.8
   * - tt_cold
     - 67.7
     - 68.0
     - 64.9
     - 59.0
     - 61.6
     - 61.2
   * - tt_hot
     - 68.9
     - 69.1
     - 68.7
     - 66.0
     - 61.0
     - 64.2
   * - ss_cold
     - 71.3
     - 71.6
     - 68.2
     - 64.3
     - 65.4
     - 65.0
   * - ss_hot
     - 72.2
     - 72.4
     - 71.7
     - 68.5
     - 65.7
     - 67.6
   * - ff_cold
     - 63.2
     - 63.5
     - 60.7
     - 52.8
     - 56.9
     - 56.5
   * - ff_hot
     - 64.6
     - 64.9
     - 64.6
     - 61.8
     - 55.6
     - 59.8

At 2.5 V the least is 63.2 deg (ff_cold), above the 60 deg row, so the halved_compensation fault of
signoff/postamp.toml, which runs the phase_margin row, passes at every corner with these figures and stays
a listed miss in signoff/pending. The second and third poles move with Cc, which is the case of BR-1, and
Cc is not trimmed to make it fail. In the switch's transition the margin falls further, to 52.8 deg at
ff_cold and 3.75 V, and the levels_pm row fails at six points. The fault halved_compensation_levels plants
the same patch and runs levels_pm, which catches it. The analysis is 5.6 to 9.4 deg optimistic at Cc/2 at
2.5 V and 1.4 to 3.0 deg at Cc. We have not traced which pole it leaves out.

The output pfet faults shrink MOP in the sizing. At 2 um (65 times smaller, past the 4.73 um that the
analysis prints) the high headroom is 0.198 V at ss_hot and 0.150 V at tt, and the fault is caught, as it
is at 1.3 um (100 times, 0.299 V at ss_hot). Ten times smaller (13 um) reaches 30 mV from VDD at ss_hot,
so that shrink is a listed miss (figures of the fault runs of ``signoff run signoff/postamp.toml`` on
4e9ed51).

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

.. list-table:: Start-up, worst of the four cases (signoff run signoff/postamp.toml on 4e9ed51)
   :header-rows: 1

   * - corner
     - output error mV
     - supply error %
   * - tt
     - 0.001
     - 0.0013
   * - tt_cold
     - 0.012
     - 0.0015
   * - tt_hot
     - 0.047
     - 0.0013
   * - ss_cold
     - 0.014
     - 0.0015
   * - ss_hot
     - 0.023
     - 0.0012
   * - ff_cold
     - 0.009
     - 0.0014
   * - ff_hot
     - 0.079
     - 0.0013

The output error is the follower's offset at the corner and is the same in all four cases. Read 10 us
after the supply and the bias current are up in place of 20 us, every case was still within 0.0014 % of
the settled current on e3a56a3 (each run's deck run once more by ngspice with the shorter wait).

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

The start-up path was therefore removed from the sizing and the schematic. That took 2.1 uA off the supply
current (112.9 uA at tt on e3a56a3), and the startup rows held at every corner in all four cases. They
hold again on the present design with its 12.5 uA tail and the pfet pair on its own well (the table
above). tests/test_startup_bench.py runs the deck on a stand-in that is live in the operating point and
dead in the transient. It reads 2.5 V and 95 %, so a bench that never leaves zero cannot pass. The same test
moves the stand-in's output and current just inside and just past each limit, in both directions.
