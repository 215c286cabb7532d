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
floating source MF1 and MF2, a copy of the control, so both branches sit at the same voltages. The output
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
2.5 V, ``signoff sim signoff/postamp.toml supply --schematic``). A start-up path pulls PCAS down through MSU1 while
NCAS is still low. Its pull-up (MSU2 and MSU3, two 0.42/20 um pfets in series) costs about 2 uA, and MSU4
turns MSU1 off once NCAS is up.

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
   * - MSU1
     - nfet
     - 1/1
     - 1
   * - MSU2
     - pfet
     - 0.42/20
     - 1
   * - MSU3
     - pfet
     - 0.42/20
     - 1
   * - MSU4
     - nfet
     - 4/1
     - 1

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
headrooms within a factor 1.8, offset within 1.5 and supply current within 1.25).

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
