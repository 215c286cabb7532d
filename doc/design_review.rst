Design review
=============

This is the project's answer to each finding of "Design review of the first
plan" and to each of the later findings. The fixes are carried in "taycell
architecture". For every finding the table gives the failing case, its
severity as the review gave it, the fix and the test or run that covers it.
So far the library core and its gallery are built: guard rings, the
common-centroid input pairs with matched wiring, cascode mirrors, res_high_po
strings and cap_mim_m3_1 arrays, with our own centroid, structure and wiring
balance checks. The post amplifier is built as a schematic of those cells with
its hand analysis and benches, and the receiver is not. A row whose test or run
does not exist yet says so and names the row of signoff/pending that keeps it
open.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Miller capacitors from OUT to the output gates put a right-half-plane
       zero near 9.8 MHz. With about 1.5 pF of output gate load the phase
       margin is about 57 deg at tt, and ff at -40 C with low MIM is worse.
     - high
     - Cascoded Miller compensation into the low-impedance source nodes of the
       summing cascodes, so there is no zero. The output gate capacitance is in
       the pole budget, and sizing.py predicts UGF and phase margin at all
       seven corners.
     - The post amplifier compensates into the summing cascodes' sources
       (doc/postamp.rst), and sizing.py predicts UGF and phase margin at every
       corner with the output gates, the folding nodes and the load in its
       pole model. In ``signoff run signoff/postamp.toml`` on commit 4e9ed51
       the schematic holds unity_gain_frequency (2.05 MHz least, ss_hot) and
       phase_margin (79.7 deg least, ff_cold) at all seven corners, and
       tests/test_handfigures.py holds the tt figures to the prediction. The
       rows on the extracted block wait for the layout (``postamp:spec:*``).
   * - DR-2
     - At 5 uA a 20/2 um nfet gives 75 uS and a 20/2 um pfet 54 uS
       (simulated), well short of the 170 uS planned. The UGF at ss, 125 C
       with high MIM falls to about 1.05 MHz, with no room for extraction.
     - high
     - Weak-inversion pairs of 8 units of 20/2 um per nfet side and 16 per
       pfet side. A current switch gives the tail to one pair away from the
       transition, and 7 pF of compensation in all keeps the worst-corner UGF
       near 1.5 MHz.
     - The gallery benches of tc_pair_n8 and tc_pair_p16 measure the gm of one
       side at 5 uA on the extracted pairs at all seven corners (pair_n8_gm,
       pair_p16_gm). The post amplifier places both pairs with a current
       switch and 7 pF of compensation. With the pfet pair on a well of its
       own and a 12.5 uA tail its schematic gives 3.02 MHz at tt and
       2.05 MHz at ss_hot (unity_gain_frequency, ``signoff run
       signoff/postamp.toml`` on commit 4e9ed51). The icmr bench gave a gm
       variation of 13.2 % to 18.3 % with the pair's well on VDD (commit
       e1db3cb), mostly from the pair's body effect. With the well on the
       pair's source it gives 6.0 % to 8.3 %, and the stretch row
       gm_variation is met at every corner (same run on 4e9ed51; "Post
       amplifier", section "Common-mode range").
   * - DR-3
     - With the zero of DR-1 in place, halving Cc moves the phase margin by
       only 11 to 13 deg. A design with 72 deg at tt keeps 60.4 deg at ff with
       Cc halved, and the fault escapes.
     - high
     - With the zero gone and fu/p2 near 0.35, the margin is about 70 deg at
       Cc and about 55 deg at Cc/2. sizing.py prints both at every corner. If
       a sound design still passes with Cc halved, the fault is listed as a
       miss in signoff/pending. Cc is never trimmed to make it fail.
     - sizing.py prints the margin at Cc and at Cc/2 at every corner. The
       fault halved_compensation of signoff/postamp.toml halves the units in
       the sizing and runs loopgain on the schematic. It keeps 68.7 deg at tt
       and 63.2 deg at ff_cold at 2.5 V (commit 4e9ed51), so it is a listed
       miss in signoff/pending (``postamp:faults:halved_compensation``), as
       BR-1 foresaw. The same patch judged by levels_pm
       (halved_compensation_levels) is caught, at 52.8 deg (ff_cold, 3.75 V,
       in the current switch's transition).
   * - DR-4
     - At the swing edge the output pfet runs in triode with about 4 V of gate
       drive. A device of W/L near 2 already sources the 26 uA needed at
       4.85 V against the planned W/L near 2000, and the 5 mV edge needs only
       about 60 dB of loop gain. A 10 or 100 times shrink therefore passes
       swing_high.
     - medium
     - Headroom is computed from the triode on-resistance at full gate drive.
       sizing.py prints the output pfet size at which swing_high reaches
       0.15 V at its worst corner, and the fault patch shrinks the device past
       that factor and states it. Shrinks of 10 and 100 times are kept as
       cases and listed as misses where they pass. The stretch rows
       gain_at_high_edge and gain_at_low_edge report the gain left at the
       edges.
     - sizing.py prints 4.73 um (27 times smaller, ff_hot) as the output
       pfet width at which swing_high reaches 0.15 V. The fault
       shrunk_output_pfet (2 um, 65 times) fails swing_high at 0.198 V
       (ss_hot), and shrunk_output_pfet_100 at 0.299 V. The ten times shrink
       reaches 30 mV and is a listed miss
       (``postamp:faults:shrunk_output_pfet_10``). The edgegain bench holds
       OUT 0.15 V from each rail with a shifted servo. The stretch rows
       gain_at_high_edge and gain_at_low_edge are met at the cold corners and
       at tt. The high edge misses at the three hot corners, by up to 2.4 dB
       (77.6 dB, ff_hot), and the low edge at tt_hot and ff_hot, by up to
       5.0 dB (75.0 dB, ff_hot; ``signoff run signoff/postamp.toml`` on
       commit 4e9ed51). The output device in its
       linear region loses half its gm/gds hot ("Post amplifier", section
       "Edge gain, CMRR and PSRR").
   * - DR-5
     - A 900 um square diode_pw2nd_05v5 leaks 5.7 uA at 125 C and has 564 pF
       at 2.5 V (simulated). With 1.25 MOhm, PD falls to the rail when hot and
       the R1 C pole sits at 226 Hz.
     - high
     - The stand-in is the N-well to substrate diode
       (sky130_fd_pr__model__parasitic__diode_ps2nw) of 900 um by 900 um,
       with 2.2 pA at 27 C, 0.26 uA at 125 C and 35 pF at 2.5 V (simulated).
       The dark reference is a second one. Dark and full-scale cases run at
       125 C.
     - Not built yet. The receiver transfer bench at every corner is kept open
       by ``receiver:*``, and the crossings study by ``taycell:crossings``.
   * - DR-6
     - Full scale is 4.75 V at tt. With res_high_po 22.8 % high at 125 C the
       output reaches the 4.85 V edge at about 340 nA at ss, 125 C. At the
       dark end about 32 mV of output offset sigma makes 3 sigma use the whole
       0.10 V margin.
     - high
     - R1 R3/R4 is sized so that 400 nA plus the hot dark current at the high
       resistor corner, plus 3 sigma of output offset, stays inside the swing
       edges, and the pedestal minus 3 sigma stays above 0.15 V. That leaves
       about 3.6 V of span at tt and 3.0 V at the low corner when cold, and the
       fullscale stretch row (at least 4.5 V) stays unmet until a gain trim on
       the R3 string is added.
     - Not built yet. The transfer bench (fullscale_v, inl_pct) at every
       corner and the offset Monte Carlo of the receiver are kept open by
       ``receiver:*``.
   * - DR-7
     - One R4 unit per side cannot share a centroid with its R3, and the
       centroid check fails by a unit pitch. The pedestal split needs 9.47
       units, and 9 or 10 units put the dark output at 0.14 V or 0.36 V.
     - medium
     - R3 is 18 units and R4 is 2 units per side, with the R4 pairs at the
       centre. The reference leg is split into 342 units to VDD and 19 units to
       VSS, exactly 18 units in parallel, for a pedestal of 0.263 V.
     - The string is drawn as tc_res_diff, with the reference leg's split
       drawn on the output side too (342 units to HA and 19 to LA, joined at
       the output by the receiver), so that both sides are one network. The
       common-centroid check puts every resistor's centroid 0.0 nm from the
       others (``make check``), and the res_diff bench holds R3/R4 = 9 on each
       side and the fraction 19/361 within 0.1 % at every corner
       (``signoff run signoff/primitives.toml``). The transfer bench at zero
       light is not built yet and ``receiver:*`` keeps it open.
   * - DR-8
     - With the 564 pF diode of DR-5, R1 and R2 give about 33 uV at the output
       rather than 80 uV, and the noise of the three amplifiers (gain 9 in
       each buffer, noise gain 10 in the difference amplifier) was left out.
       The hand-figure test would miss by more than its band.
     - medium
     - The hand noise figure includes the diode capacitance at its bias, R1,
       R2, the gain resistors and each amplifier's input noise from a
       ``.noise`` run of the amplifier alone.
     - The amplifier's part is built. The noise bench runs ``.noise`` on the
       follower alone and gives 7.46 uV rms from 1 Hz to 2 kHz at tt and at
       most 9.07 uV (ff_hot), against 8.2 uV that the receiver's budget leaves
       each amplifier (stretch row noise_rms, ``signoff run
       signoff/postamp.toml`` on commit 4e9ed51). tests/test_handfigures.py
       holds the density and the integral at tt within a factor 1.5 of the
       hand figure from the devices' gm and the kit's flicker parameters. The
       receiver's hand figure and its test of vn_rms_v come with the
       receiver, which ``receiver:*`` keeps open.
   * - DR-9
     - Seven corners, a 21-point common-mode sweep, 40 Monte Carlo samples,
       four faults with rebuild and re-extraction and a gallery of about 20
       cells add up to 45 to 55 minutes on 2 cores, against 25 planned and 60
       allowed.
     - medium
     - Every issue records the measured time of each sign-off run with -j 2 in
       "CI time". The gallery holds only the sizes a block uses plus
       one small size of each primitive. CI runs the configurations with the
       cores it has, and the budget is 45 minutes on 2 cores.
     - Partly built. "CI time" holds the measured times of the gallery and
       post amplifier configurations on 2 cores: 956 s for the whole CI on a
       fresh clone of 5c522ac, with 30 gallery cells, the post amplifier's
       benches at seven corners and three levels, fifteen Monte Carlo rows
       and seventeen faults. The receiver and the block's layout are not
       built, so their time is not counted (``receiver:*``,
       ``postamp:spec:*``).
   * - DR-10
     - On a clean CI machine pytest ran first, the test that compares sizing
       predictions with the post amplifier's sign-off report found no report
       and failed, and CI could never pass.
     - medium
     - ``make test`` builds, runs ``signoff run`` on each configuration and
       then runs pytest. The figure tests read the fresh reports and fail when
       one is missing.
     - ``make test`` runs ``signoff run`` on every configuration in signoff/
       first and pytest after it, and .ci/run calls it. tests/test_handfigures.py
       reads build/signoff/postamp (report.json and spec/values.csv) and
       fails on a missing, truncated or spec-less report. The receiver's noise
       half is not built yet (``taycell:handfigures``, ``receiver:*``).
   * - DR-11
     - The 6,500 um2 of MIM was the plate area alone. About 64 units of 10 um
       with a dummy ring at 10.8 um pitch need about 12,000 um2.
     - low
     - The area budget counts each array with its dummy ring and spacing,
       about 7,000 um2 for the 7 pF of DR-2 and 35,000 um2 in all.
     - Partly built. tc_cap_comp, the two 3.5 pF capacitors of 16 units of
       10.31 um with their dummy ring and straps, covers 14,832 um2 in
       ``signoff run signoff/primitives.toml``. The post amplifier's array
       pa_comp takes the same 3.5 pF as 8 units of 14.6 um each (sizing.py),
       with its dummy ring, in the gallery run. The stretch row area needs
       the block's layout (``postamp:spec:area`` is noted, not measured).
   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - No binding row exercises the nfet input pair. Below about 3.5 V the
       current switch gives the whole tail to the pfet pair, and the rows sit
       at 2.5 V. A collapse of gain or phase margin with only the nfet pair
       active (a follower at 4.25 V) would pass every row.
     - high
     - The openloop bench (OUT held at 2.5 V) and the loopgain bench also run
       with the inputs at 0.5 V, 3.5 V and 4.5 V at every corner, as the
       project's own rows with the specification's limits of dc_gain,
       unity_gain_frequency and phase_margin.
     - The rows levels_gain, levels_ugf, levels_pm and levels_supply of
       signoff/postamp.toml run openloop, loopgain and supply at 0.5, 3.5,
       3.75, 4.0 and 4.5 V at every corner on the schematic. The icmr bench
       puts the switch's half-way point at 3.62 to 3.96 V over the corners,
       so 3.75 V and 4.0 V were added to keep the transition covered when hot.
       On commit 4e9ed51 the least gain is 94.9 dB (ff_hot, 0.5 V), the least
       UGF 2.01 MHz (ss_hot, 3.5 V), the least margin 73.2 deg (ff_cold,
       3.75 V) and the greatest supply current 130 uA (ff_hot, 4.5 V).
   * - LR-2
     - The start-up path is never tested, because every bench starts from a
       solved operating point. A weak or miswired start-up device would leave
       the amplifier dead on silicon while every DC and AC row passes.
     - high
     - A transient start-up bench ramps VDD from 0 V with every node
       discharged, with a fast and a slow ramp and with IBIAS arriving before
       and after VDD. The follower output and the supply current must settle
       at every corner.
     - The startup bench runs all four cases at every corner on the schematic,
       and the rows startup_output (10 mV) and startup_supply (10 %) hold:
       0.08 mV and 0.0015 % at worst (``signoff run signoff/postamp.toml``
       on 4e9ed51). The bench showed that the start-up path was redundant,
       because every bias branch is a mirror of IBIAS. With it held off every
       case settled the same, and it drew 97 uA with the bias current absent,
       so it was removed (Post amplifier, section Start-up).
       tests/test_startup_bench.py runs the deck on a stand-in that is live
       in the operating point and dead in the transient, and both rows fail
       it.
   * - LR-3
     - The crossings study ran only the shortest bench (supply, whose only
       limit is a maximum current), and a dead amplifier passes it.
     - medium
     - The crossings study runs openloop, loopgain, swing and supply for the
       post amplifier, and transfer, noise and ac for the receiver, against
       all their limits.
     - Not built yet. Kept open by ``taycell:crossings``.
   * - LR-4
     - Both rows of a pair use the same track order, so D1 always runs beside
       S and D2 beside the rail, and every A unit has a shorter gate stub than
       every B unit. Common-centroid placement cannot cancel a difference
       that follows the side.
     - high
     - A track order that is symmetric under exchanging the two sides, shared
       straps on both sides, and a wiring balance check on the extracted
       netlist (5 % or 0.5 fF).
     - The wiring balance check of ``make check`` on every gallery cell (all
       within 0.04 fF on the pairs, see "Gallery characterisation"), and
       its planted case old_track_order, which restores the first track
       order and fails every cell. The tracks now run RAIL, D1, S, D2, RAIL
       over the stripes with the gates on their own pads, and S is strapped
       on both sides.
   * - LR-5
     - Legal pairs with units taller than about 28 um and a ring interior
       wider than about 29 um, and rings larger than about 30 by 29 um, put
       diffusion more than 15 um from a tap (LU.2 and LU.3 in Magic's full
       rules). The gallery sizes passed, so only a random-size draw showed it.
     - high
     - Every row of units sits between two tap bars, and where a unit is too
       tall for the bars to reach the middle of its diffusion, tap columns
       are placed between the units (at most 14 um from any diffusion, 1 um
       inside the rule). W and L are limited to the kit's largest model bin,
       and a size that cannot be tapped is refused. The guard ring cells hold
       one matched row at the lower left of their inner box.
     - The drc check of ``signoff run signoff/primitives.toml`` on
       tc_pair_p12 (12 units of 27.6/2.26 um per side, past the old reach)
       and tc_ring_n40 (inner box 40 by 40 um). The same tc_pair_p12 drawn
       without columns fails LU.3 in 24 places, and 27.2 um units pass (runs
       recorded in "Gallery characterisation"). The structure check of
       ``make check`` proves every group closed in its ring. The random-size
       score (``studies/random_sizes.py``, outside CI) drew 30 pairs and rings
       with seed 7 and 12 with seed 2026, with units up to 60 um tall and rings
       up to 80 by 80 um, and every one passed signoff's drc and lvs and
       ``taycell check``. Run once on a scratch copy whose tap columns start
       3 um past the rule instead of 1 um inside it, the same 12 sizes scored
       10 of 12, with LU.3 reported on a 52.63/3.69 um pfet pair, so the
       study catches the fault it is there for.
   * - LR-6
     - The 16-unit 20/2 um pfet pair reports 132.2 uS at ss and -40 C where
       its channel gm is 108.8 uS, because the kit's combined pfet model in
       hsa mode sends about 21 % of the drain current into the well at 3.9 V
       across an L = 2 um device, and the bench meters the drain.
     - high
     - Every pfet bench meters the channel and the well current, rows hold
       the well current below 1 % of the drain current, and pfets that see
       more than 1 V take L of 1 um or less, or 4 um or more.
     - The pair benches meter the drain, source and well currents, and the
       rows pair_n8_well and pair_p16_well (at most 1 %) and pair_n8_drain and
       pair_p16_drain (drain current within 1 % of half the tail) of
       ``signoff run signoff/primitives.toml`` hold at every corner. The pfet pair is now
       16 units of 20/1 um, chosen by the study of lengths and drain voltages
       in "Gallery characterisation": 0.014 % of well current at ss_cold and
       88.3 uS at ss_hot. The ``ich`` rows that came first could not see the
       well current with an ideal tail, so the drain rows replaced them
       (finding "ich rows" below). In the post amplifier every pfet that
       can see more than 1 V has L of 1 um (pair, cascodes, switch, class-AB
       devices, output) or 4 um and more (tail and bias sources, diodes,
       start-up), and sizing.py refuses any other (tests/test_sizing.py). The
       device tables (blocks/devices/well_current.csv, ``make tables``) show
       the hazard at ss_cold as well: 0.41, 7.6 and 22 % of the drain current
       at 1, 2.5 and 4.5 V for L = 2 um, against 0.22, 6.9 and 21 % at
       ss_hot.

Review of the block plan
------------------------

.. list-table:: Findings on the post amplifier's budget and block layout
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - With the capacitors on the cascode sources the second pole moves with
       Cc, so halving Cc costs little margin and the fault escapes unless the
       margin is set by p2.
     - high
     - sizing.py uses the cascoded Miller pole model, checked once against an
       AC run of a macromodel, and chooses the output stage from a
       worst-corner margin of 65 deg and the supply goal. A sound design that
       passes with Cc halved keeps the fault as a listed miss.
     - sizing.py takes p2 and p3 as the roots of one quadratic, which here
       form a complex pair near 45 MHz. tests/test_sizing.py holds the
       analysis to an ngspice AC run of the same small-signal circuit within
       2 deg (85.9 deg predicted at tt). The schematic gives 79.7 to 82.9 deg
       at Cc and 63.2 to 72.2 deg at Cc/2 at 2.5 V (the halved_compensation
       fault of ``signoff run signoff/postamp.toml``, commit 4e9ed51), so the
       fault is listed in signoff/pending with the margin reached. In the
       switch's transition the margin at Cc/2 falls to 52.8 deg, and the
       levels_pm row catches it (halved_compensation_levels).
   * - BR-2
     - Both capacitors feed right-hand nodes, so the block's left and right
       folding nodes cannot balance, and the two cascode sources sit in
       different bands.
     - medium
     - The block declares its paired nets and leaves the compensation leads
       and the capacitor cell out of the balance check.
     - Not built yet. It needs the block's layout, which ``postamp:spec:*``
       and the layout issue keep open.
   * - BR-3
     - With the gallery mirrors at 20 and 25 uA the source pairs add 1.75 and
       2.46 mV, 3.19 mV in all with the pair.
     - medium
     - Each source pair's share is its current-matching sigma times its
       current over gm, the sources are sized at their own currents, and the
       levels rows hold the supply current at 0.5, 3.5 and 4.5 V.
     - sizing.py sizes pa_top (8/6 um, 8 units an output) and pa_bottom (8/6
       um, 8 units a branch) to 0.83 and 1.05 mV, 1.64 mV with the pair (tail
       12.5 uA). The offset_sigma row gives 1.51 mV at tt over 40 samples on
       the schematic, and levels_supply 130 uA at most (ff_hot, 4.5 V), both
       in ``signoff run signoff/postamp.toml`` on commit 4e9ed51.
   * - BR-4
     - tc_cap_comp takes 14,832 um2, so the block comes to about 43,000 um2.
     - low
     - The array is redrawn to at most 10,000 um2 with fewer, larger units.
     - Not met yet. pa_comp has 8 units of 14.6 um a capacitor and takes
       16,062 um2 in the gallery run, over the 10,000 um2. Narrower dummy
       strips and shared channels come with the block's layout, and the area
       row (stretch) is not measured until then.

Findings on the landed gallery
------------------------------

A second simulation of the gallery from plain kit devices, and a reading of
the build and the library code, gave the cases below.

.. list-table:: Findings on the landed gallery
   :header-rows: 1
   :widths: 14 26 6 26 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - isub well rows
     - The mirror_p and mirror_p1 well rows summed BSIM's impact ionisation
       current (isub) of the devices, because the pfet mirrors' sources and
       well shared VDD. The sum leaves out the reverse current of the drain
       junctions in the well, read 45 to 2000 times low (2.4e-13 to 6.3e-13 A
       against 2.8e-11 A metered cold and 1.75e-10 A hot) and named ss_cold as
       the worst corner where the hot corners are. No limit was at risk.
     - low
     - Every mirror has a port S for its mirror units' sources, apart from the
       rail port, which stays the well or substrate and the dummies' net. The
       mirror row's tracks run RAIL, S, X1, X0, X2, S, RAIL, with S strapped
       on both sides. Every mirror bench meters S and the well on sources of
       their own, and benches/mirror_figures.py takes the well figure from
       the metered current and fails a run whose meters miss the drain
       currents by more than 0.1 %. The nfet mirrors have well rows too, and
       both pair Monte Carlo benches meter their well.
     - Rows mirror_n_well, mirror_p_well, mirror_n1_well and mirror_p1_well
       at seven corners (worst 8.5e-4 % for tc_mirror_p at ss_hot, ``signoff
       run signoff/primitives.toml`` on d5dfc4d). tests/test_mirror_figures.py
       holds cases just under and just over 1 % against the row limits, and
       missing, infinite and unmetered well currents that fail.
       tests/test_corners.py picks the worst corner first and last.
   * - ich rows
     - pair_n8_ich and pair_p16_ich held the drain current of side 1 less half
       the well current to 5 uA within 1 %. By Kirchhoff's current law this
       equals half the ideal tail whenever the pair is balanced, so it read
       5.0000000e-6 A at every corner and could not fail.
     - medium
     - Rows pair_n8_drain and pair_p16_drain hold 100 (id_a / (is_a / 2) - 1)
       within 1 % either way: the drain current that the folding node
       receives against the channel share that the tail allows.
     - tests/test_pair_bench.py runs both pair decks with ngspice on stand-ins
       of ideal elements whose well feeds 1.1 % or 0.9 % of each channel
       current into its drain. 1.1 % fails the row as read from
       signoff/primitives.toml, 0.9 % passes, and the old figure reads 5 uA in
       both. On d5dfc4d the rows read 0.262 % and 0.014 % (ss_cold).
   * - mirror sigma margin
     - mirror_n_outputs_sigma (limit 1.3 %) passed at 1.11 % on its 40 fixed
       seeds against a hand figure of 1.09 %. A 40-sample sigma spreads by
       about 11 %, so other seed sets fail the row. Four other sets reached
       1.22 % (tc_mirror_n) and 1.27 % (tc_mirror_p) on 0e3fb6d.
     - medium
     - The 1:2:2 units grow in W and L together, 8/4 to 10/5 um and 20/4 to
       25/5 um, with cascodes of the same W and L = 1 um. The same W/L keeps
       gm/Id and compliance, and the sigma falls 1.25 times. The hand
       figures of the outputs are 0.87 % and 0.83 %, and every mirror row's
       hand figure is at most 0.78 of its limit.
     - mirror_n_outputs_sigma and mirror_p_outputs_sigma at 0.90 % and 0.94 %
       (40 samples, ``signoff run`` on d5dfc4d). ``signoff sim
       signoff/primitives.toml mirror_n --samples 160`` (and mirror_p) gives
       0.90 % and 0.89 %, and four other sets of 40 reach at most 0.97 % and
       1.09 %, recorded in "Gallery characterisation".
   * - silent bad gallery
     - ``make build GALLERY=bad.toml`` on an unreadable gallery exited 0 with
       "Nothing to be done for 'build'" and left an empty build/deps.mk,
       because the Makefile's ``$(shell ...)`` and ``-include`` dropped
       taycell's error.
     - medium
     - taycell writes the gallery's cell list and the GDS rules of placed
       cells to one file per gallery path under build/make, through a
       temporary name and only after the gallery has been read. The Makefile
       includes it with ``include``, so a failed rule stops make, and a
       missing gallery stops make with a ``taycell:`` message. ``make clean``
       and ``make install`` read no gallery.
     - tests/test_make.py: bad TOML, text that is not UTF-8, an empty file and
       a missing file each exit non-zero with the ``taycell:`` message and
       leave build/ with the same names, sizes and times. A gallery read once
       and then garbled stops make and keeps the earlier file.
   * - clashing nets
     - Two capacitors' top plates on one net, a plate on VSS, or one port
       listed twice were accepted. The symbol carried the pin twice and
       xschem merged it.
     - medium
     - The array refuses a plate on VSS (its dummies' rail), two plates on one
       net and a capacitor named twice. The string refuses a resistor from a
       net to itself and an end on a node inside a chain, while resistors may
       still share an end net (R4A, R3LA and R3HA of tc_res_diff at NA).
       Every cell refuses a port named twice. Nets are compared without
       regard to case, as SPICE reads them, and each message names the cell
       and the net.
     - ``test_net_clash_is_refused`` of tests/test_bad_input.py over nine
       cases in tests/cases, ``test_resistors_may_share_an_end_net`` and
       ``test_cell_refuses_a_port_named_twice``.
   * - shared install
     - ``make`` ran ``pip install -e .`` into the machine's one Python, so the
       last checkout built on a machine was the one that every other checkout
       imported. The machine's Python held an editable taycell that pointed
       at a folder that does not exist.
     - medium
     - ``make`` creates build/venv with ``python3 -m venv
       --system-site-packages`` (klayout and pytest of the machine's Python
       stay importable) and puts the checkout on its path with a taycell.pth
       file, so nothing is built or fetched. Every step of the Makefile and
       of CI runs build/venv/bin/python, and a stamp without its venv makes
       it again. The stale install was removed from the machine's Python.
     - tests/test_make.py (dry runs of the install, with and without a stale
       stamp, and every taycell step on build/venv/bin/python), and
       ``.ci/run`` on a fresh clone, whose eight faults build and fail in
       copies that import their own code.
   * - retyped sizes
     - VIA4_NM, VIA3_NM and STRAP_NM of the capacitor array, CONTACT_NM and
       MIN_RING_WIDTH_NM of the ring, and the MOS and MIM width and length
       limits were written in nm or um in the code, although the kit's Magic
       rules and generator procedures give them.
     - low
     - The probe reads via3, via4 and metal5 widths from Magic's rules, the
       contact size from the rule set of the kit's generators, and wmin,
       lmin, wmax and lmax from each generator's defaults procedure, and the
       MOS limits past the generator from the kit's model bins. Sizes are
       checked when a gallery is loaded. The tap reach (LU.2 and LU.3), the
       HV nwell spacing (nwell.8) and the directional tap surround of licon.7,
       which Magic's queries do not report, stay as named constants with
       their rules.
     - tests/test_kit_rules.py (the values of the stack, the least ring width
       and 10 nm under it, garbled and missing rule lines failing) and
       ``test_limits_come_from_the_kit`` with the limit cases of
       tests/test_bad_input.py. The 69 views built from the new code equal
       the committed ones byte for byte.
   * - ring imports pair
     - taycell/primitives/ring.py imported the pair to draw the group inside
       a gallery ring, and pair.py imported ring.py.
     - low
     - ``draw_group`` in ring.py puts rows of units of one MOS device into a
       ring with tap bars, columns, tracks and straps on the shared row
       placer, track router and strap builder. The pair and the gallery ring
       both call it, and ring.py no longer imports the pair.
     - The views of tc_ring_p, tc_ring_n and tc_ring_n40 are unchanged
       (``rebuilt`` of ``signoff run signoff/primitives.toml``), and they sign
       off as before.

Findings on the post amplifier's benches
----------------------------------------

The startup, edgegain, icmr, cmrr, psrr and noise benches, run on the schematic at every corner, gave the
cases below. Figures name their run. The post amplifier's page has the tables behind them.

.. list-table:: Findings on the post amplifier's benches
   :header-rows: 1
   :widths: 14 26 6 26 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PB-1 redundant start-up
     - The start-up path (MSU1 to MSU4) never acted: with MSU1's gate tied
       to VSS the follower started in all four ramp cases at every corner,
       and an operating point from a dead nodeset converged live. While VDD
       was up and IBIAS not yet there, it pulled PCAS to 0.27 V and drew
       97 uA (ss_cold).
     - medium
     - Removed from the sizing and the schematic, because every bias branch
       is a mirror of IBIAS and the bias cannot rest at zero current while
       IBIAS flows (e3a56a3).
     - startup_output and startup_supply at every corner and ramp case;
       tests/test_startup_bench.py (a stand-in that is dead in the transient
       fails both rows).
   * - PB-2 body effect of the pfet pair
     - With the pfet pair's well on VDD its gm/Id fell by 10 % from 0 V to
       3.25 V of common mode, and gm_variation read 13.2 % to 18.3 %, missing
       15 % at five corners (e1db3cb).
     - medium
     - The pfet pair sits in a well of its own on its source, and the tail is
       12.5 uA to give back the gm that the reverse body bias had given. The
       variation is 6.0 % to 8.3 % (4e9ed51), the input noise 7.46 uV rms at
       tt against 7.96 uV before, and the hand analysis, whose tables are
       measured with the source on the well, now meets the simulated UGF
       within 7 % at tt.
     - gm_variation (stretch) of the icmr bench; tests/test_handfigures.py.
   * - PB-3 levels past the switch
     - The levels rows ran at 3.5 V, but the switch's half-way point lies at
       3.62 to 3.96 V, so at the hot corners the 3.5 V level saw the pfet
       pair alone and the transition was never judged. There the margin is
       least (73.2 deg, ff_cold, 3.75 V; 52.8 deg with Cc halved).
     - medium
     - The levels rows also run at 3.75 V and 4.0 V.
     - levels_gain, levels_ugf, levels_pm and levels_supply; the fault
       halved_compensation_levels, caught by levels_pm.
   * - PB-4 gain from impact ionization
     - The kit's impact ionization in MA2, which has about 3 V between the
       output gates, cancels most of the conductance at GP at tt (14.6 dB of
       gain at 2.5 V) and more than all of it hot, where the open-loop gain
       at DC is inverted. The hand analysis does not model it.
     - medium
     - None kept. MA2, MF2 and MNB2 at 4/2 um in place of 2/1 um let the high
       edge meet 80 dB, but moved the misses to the low edge (71.8 dB,
       ff_hot) and left the levels gain 1.3 dB from its row (91.3 dB, ff_hot,
       0.5 V). The voltage across MA2 is the distance between the output
       gates, so no length takes the substrate current away. The dependence
       is recorded in the post amplifier's page, section Edge gain, CMRR and
       PSRR.
     - studies/impact_ionization.py, run outside CI. No row gates it. At
       2.5 V dc_gain holds 90 dB with it and without it (97.4 dB least
       without, ff_hot); the levels rows were not run without it. No bench
       reads the gain's sign.
   * - PB-5 supply rejection of the split compensation
     - One Miller capacitor returns to FTR, which follows VDD through PCAS,
       and the other to FBR, which follows VSS. That bounds PSRR at 1 kHz
       near 20 log(2 UGF / 1 kHz), under 80 dB at every corner (63.8 to
       76.4 dB on 4e9ed51).
     - low
     - Not mended. 80 dB at 1 kHz would need a UGF near 5 MHz or a
       compensation that returns to a quiet node.
     - psrr_vdd and psrr_vss (stretch), missed at every corner.
   * - PB-6 noise of the bottom sinks
     - The bottom sinks give 87 % of the input noise at 1 kHz, because their
       gm per branch is well above the pair's and the nfet's flicker
       coefficient is about nine times the pfet's. noise_rms misses the
       8.2 uV that the receiver's budget leaves at the three hot corners
       (9.07 uV at most, 4e9ed51).
     - low
     - Not mended. Longer sinks lower it in the square of L at a fixed
       saturation voltage, at four times the area for 6 dB.
     - noise_density and noise_rms (stretch), and the hand noise figure in
       tests/test_handfigures.py.

Planted cases of our own checks
-------------------------------

The centroid, structure and wiring balance checks exist because LVS cannot
see what they check. Each planted case below is a ``[[fault]]`` of the gallery
configuration, run by ``make check`` in a patched copy. We also ran
``signoff run signoff/primitives.toml --only drc,lvs`` on each patched copy.
Both passed on every gallery cell for the first five cases (dropped_end_dummy
and old_track_order were run again on the rewired pairs). For uncontacted_bar
lvs passed on all 20 cells that the gallery then held and drc failed on
tc_pair_p16 alone.

.. list-table:: Planted cases and what else sees them
   :header-rows: 1
   :widths: 20 40 20 20

   * - Case
     - Patch
     - Caught by
     - LVS and DRC
   * - dropped_end_dummy
     - the first row of every pair and ring loses its right-hand dummy
     - structure, on every cell
     - pass, because LVS drops shorted dummies
   * - open_guard_ring
     - the top side of every ring has a 2 um gap
     - structure, on every pair and the tile; the ring cells keep their row
       closed by the tap bar above it, so they pass as they should
     - pass, because the ring is still one net
   * - swapped_units
     - the first two units of the first row trade places with their wiring
     - centroid, on every cell (1880 nm on tc_pair_n2)
     - pass, because the connections are unchanged
   * - old_track_order
     - the tracks over the stripes go back to S, D1, D2, rail, and S is
       strapped on the left only
     - wiring balance, on every cell (6.24 fF, 47 %, on tc_pair_n8)
     - pass, because the connections are unchanged
   * - crowded_jog
     - in a string of several rows, the tracks beside a piece of chain that
       jogs round its mirror image are no longer kept empty
     - wiring balance, on tc_res_diff (R3HA_208 to R3HA_232 1.69 fF against
       0.41 fF for their images)
     - pass on all 20 gallery cells (``--only drc,lvs`` on the patched
       copy), because the connections are unchanged
   * - uncontacted_bar
     - the tap bar between the two rows of every pair and ring is bare tap,
       without contacts, li or metal1
     - structure, on every pair, ring and the tile (``make check`` on the
       patched copy: no cut within 1.0 um of a point of the bar's edge)
     - lvs passes on the 20 cells of that run; drc fails on tc_pair_p16 only (Magic's
       LU.3 in 20 places)

Layout faults that the checks missed
------------------------------------

Small mutations were planted one at a time in a copy of the landed gallery,
and a draw of random legal sizes was built and judged in another copy. The
cases below passed ``make check`` then. The checks now read each cell's three
inputs once (the GDS with its placed generator cells, the schematic with its
marks, and Magic's extraction from ``signoff extract``). They find a unit by
the name under which the layout placed its generator cell, and they no longer
extract the layout with KLayout or compare that with Magic's extraction, which
is signoff's work. Every case below is now caught by ``make check`` or mended
in the layout, and the last column names the test or run that shows it.

.. list-table:: Layout faults of the first checks
   :header-rows: 1
   :widths: 24 28 24 24

   * - Case
     - Why it passed
     - Now
     - Covered by
   * - all 86 contacts of the tap bar between the rows of tc_pair_n8 removed
     - only the ring's outer edge was sampled for contacts
     - every edge of the ring polygon, its holes included, and every tap
       piece inside it must have a cut within 1.0 um of each point, worked
       out exactly from the cut boxes
     - the fault uncontacted_bar (``make check`` fails on every pair, ring
       and the tile); tests/test_check_structure.py, case bar_without_cuts
   * - an end unit of tc_pair_n8 moved 10 nm or 20 nm along its row
     - its device centroid moved 1.2 nm and 2.5 nm, under the 5 nm grid
     - every unit of a row must lie on the row's pitch, and one off it by any
       amount is named
     - tests/test_check_structure.py, cases end_unit_one_step_along and
       end_unit_one_step_back (5 nm each way)
   * - an inner unit moved 10 nm along its row, or 10 nm across it
     - reported as a missing end dummy, and the move across split the cell
       into three rows
     - a unit belongs to the row whose line lies within half a unit's height,
       and it is named as off the row's pitch or off its line
     - tests/test_check_structure.py, cases inner_unit_one_step_along,
       inner_unit_one_step_across and last_unit_one_step_down, and
       test_unit_off_its_line_stays_in_its_row
   * - the middle dummy column of tc_res_diff left out of the layout reading
     - only the dummies at the ends of a row were looked for
     - a place on the row's pitch between two units that holds no unit, dummy
       or tap column fails, and so does a unit of the schematic that the
       layout does not place
     - tests/test_check_passive.py, test_missing_middle_dummy_fails (left out
       of the layout, and left out of both views)
   * - a gap of five ring contacts passed and six failed
     - the reach was sampled every 250 nm, and the tests bracketed it at
       1800 nm and 2500 nm
     - the distance from each point of an edge to the nearest cut is exact, so
       a gap of 1953 nm between two cut edges is the limit on a 0.6 um ring
     - tests/test_check_structure.py, cuts_stop_for_1950nm passes and
       cuts_stop_for_1955nm fails
   * - a garbled device card of the extraction, or an unreadable GDS
     - the balance column still printed a pass, and only the cell failed
     - a missing, unreadable or garbled input fails every column of the
       cell's row, with the file and, for a netlist, the line
     - tests/test_check_inputs.py, test_bad_input_fails_every_column and
       test_garbled_card_names_its_file_and_line
   * - a mark written ``matched=pa ir``
     - read as ``pa``
     - the attributes are read whole, and a word that is not key=value or a
       mark that is not one word is refused with its line
     - tests/test_check_inputs.py, cases mark_with_a_space and
       quoted_mark_with_a_space
   * - the string's dummies and the mirror's pins
     - the schematic counted the string's dummies from the pattern that the
       layout draws, and the mirror's layout took its pins from the
       schematic's port list, so one mistake would leave both views alike
     - the layout places dummies and pins from its own placement code, and
       the schematic counts its dummies by a rule of the string's size
     - tests/test_passives.py (dummy counts of both views) and
       tests/test_mirror.py (pins from the drawing code)
   * - a cascode mirror with tap columns (W above about 25.8 um) 250 nm off
       its common centroid
     - the runs between tap columns were not split symmetrically for an odd
       count, and evenly spaced runs put columns inside the blocks that mirror
       two outputs into each other (a 30/4 um 1:2:2 mirror had MM1 and MM2
       750 nm apart)
     - the runs read the same from both ends, and a column stands only where
       each output has as many units to its left as the output it is
       exchanged with
     - the gallery cell tc_mirror_n30 (30/4 um, columns after units 5 and 7,
       0.0 nm in ``make check``) and tests/test_tap_reach.py
   * - a string of 4, 4 and 7 units in one row failing wiring balance
       (6.7 fF from R3's start to R1's end, none to R2's)
     - the unpaired resistor's ends ran to straps on one side only
     - a resistor without a partner is strapped on both sides and its chain
       reads the same turned; a pair's runs that cross the middle swap
       tracks there
     - the gallery cell tc_res_three (worst pair 0.35 fF in ``make check``)
       and the wiring tests of tests/test_passives.py
   * - every mirror with one output (ratio [1, 2] or [1, 4]) failing balance
       for want of two equal devices
     - a group with no two devices of equal unit count was a failure
     - such a group reports that it has no paired nets, which passes, and the
       pairs of every other group are still compared
     - tests/test_check_balance.py, test_mirror_with_one_output_has_no_paired_nets
       and test_mirror_with_one_output_passes_its_column; the gallery cell
       tc_mirror_p12 (ratio 1:2, "no paired nets" in ``make check``)
   * - a 1:1 mirror with one output failing wiring balance (X0 and X1 to S
       10.95 and 6.91 fF at four 8/1 um units a branch)
     - the reference was drawn as its own image, at both ends of a row that
       read the same turned, with X0 between two IREF tracks and strapped on
       both sides
     - the reference is drawn as the image of the output (``ABBABAAB``, the
       cascode tracks RAIL, OUT1, X1, X0, IREF, RAIL and the straps of the two
       branches placed alike), and two or six units a branch are refused
     - the gallery cell tc_mirror_n11 (0.01 fF in ``make check``),
       tests/test_check_gallery.py, test_one_to_one_mirror_passes (nfet and
       pfet), and tests/test_mirror.py
   * - the capacitor array's top-plate bus of C1 over the bottom-plate bus of
       C2 (60.3 fF from C1T to C2B in tc_cap_comp)
     - each channel half held a top plate of one capacitor over the bottom
       plate of the other
     - both plates of a capacitor run in its own half of a channel: C1T to
       C2B is 5.1 fF in tc_cap_comp (``signoff extract`` on a52a692)
     - tests/test_passives.py, the bus plan tests

The random-size study (``studies/random_sizes.py``, outside CI) was run again
with the rewritten checks. With seed 2026 it drew 12 pairs and rings on commit
10098c4 and, with ``--kinds mirrors``, 12 mirrors and one-row strings on commit
5ffdb50, among them mirrors with tap columns, one-output mirrors and strings
with a third resistor. All 24 passed signoff's drc and lvs and ``taycell
check``. A 1:4:4 mirror of 8/4 um units, built on its own, passed drc and lvs
and failed wiring balance (X1 and X2 to X0 6.72 and 7.71 fF), because the
reference's one unit stands in the middle of an odd row. The mirror now
refuses an odd row whose outputs are mirrored into each other
(tests/test_mirror.py), and the study's draw takes only sizes that the
primitives accept.

One weakness stayed then, as a listed miss: units were found by their names,
so the checks trusted that the layout wires each unit as its name says. The
patch tests/faults/wiring_against_names.patch makes the first two units of
every pair exchange their drain and gate wiring and keep their names, which
signoff's drc and lvs cannot see. Since the checks tie each unit to its device
by the nets the layout wires to it (see "Findings on the landed checks"), the
centroid check fails every patched pair. Built from the patched copy of
commit 83b94c0, tc_pair_n8 reads 720.0 nm, tc_pair_p16 280.0 nm and
tc_pair_n2 1880.0 nm, and tests/test_check_gallery.py now requires the
failure on tc_pair_n8.

Findings on the landed checks
-----------------------------

The first checks judged a dummy by the nets and size that the schematic
gives it, and only the innermost ring of a group. LVS drops a device whose
terminals share one net, so a dummy tied to a drain, left floating or drawn at
another size was seen by nothing. The checks now judge the drawing from the
layout alone. Each placed generator cell is tied to its device of Magic's
extraction by the nets that a trace of the layout's conductors finds on its
terminals, and the traced units must equal the extraction's devices or the
cell fails. A dummy's nets come from there and its size from its generator
cell. Every ring of a group must be closed, contacted and on its net, and each
half of a row must be drawn in one orientation.

.. list-table:: Findings on the landed checks
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LC-1
     - End dummies of every pair tied to D1 in one row and D2 in the other,
       dummies left floating when the rail tracks miss the ring, a capacitor
       dummy with its plates joined and off VSS, and end dummies at 0.8 of the
       unit width or half the unit length all passed, because the structure
       check read the dummy's nets and size from the schematic. An outer ring
       with one side missing passed, because only the innermost ring was
       judged, and one unit of a pair drawn mirrored passed tc_pair_p2,
       tc_tile_nwell and tc_pair_p2s, because no check read orientation.
     - high
     - Dummy terminals come from the extraction and sizes from the placed
       generator cells, units are identified by their connections and place,
       every ring of a group is judged, and each unit's orientation is read
       from its placement.
     - The faults dummies_on_drains, floating_cap_dummy, small_end_dummy,
       open_outer_ring and mirrored_unit of the gallery configuration, each
       failing ``make check`` with drc and lvs passing; the dummy, ring and
       orientation cases of tests/test_check_structure.py and
       tests/test_check_passive.py, and tests/test_check_trace.py.

The issue that reported LC-1 measured the cases below on the landed
project. Each is now caught, mended or refused.

.. list-table:: Cases measured on the landed checks
   :header-rows: 1
   :widths: 34 33 33

   * - Case
     - Now
     - Covered by
   * - the measured dummy, ring and orientation mutations
     - caught by ``make check``, with drc and lvs passing (table below)
     - the five faults above, and the runs in the table below
   * - the wiring of two units exchanged under their names
     - caught by the centroid check (720.0 nm on tc_pair_n8)
     - tests/test_check_gallery.py, test_wiring_against_the_names_fails
   * - a 1:1 mirror with one output (nfet, 4 units) failing balance, "no
       exchange of the nets of group mirror is a symmetry of the schematic"
     - the balance check holds the gates on the diode net IREF in place and
       compares X0 with X1, with IREF and OUT1 as one neighbour. That
       showed a real difference in the drawn mirror (X0 to S 10.95 fF against
       6.91 fF for X1), so the mirror now draws the reference as the output's
       image (ABBABAAB) and refuses a 1:1 mirror of 2 or 6 units a branch,
       which no such row can hold. tc_mirror_n11 reads 0.01 fF in ``make
       check``.
     - the gallery cell tc_mirror_n11; tests/test_check_gallery.py,
       test_one_to_one_mirror_passes (nfet and pfet);
       tests/test_check_balance.py; tests/test_mirror.py
   * - a string with resistors ``R1`` and ``r1``, or an array with ``C1`` and
       ``c1``, accepted and then failing LVS
     - names of cells, ports, resistors and capacitors are compared as SPICE
       reads them, and a collision is refused naming the cell and both
       spellings. A resistor or capacitor may not take the dummies' name (RD,
       CD).
     - tests/test_bad_input.py, test_name_clash_is_refused and
       test_cells_named_apart_in_case_only_are_refused
   * - a refused size (a mirror of w = 0.4 um) leaving probe files in build/
     - the probe writes to a scratch folder that reaches build/probe only
       when every cell of the gallery is accepted and drawn
     - tests/test_make.py,
       test_build_stops_on_a_refused_size_and_leaves_build_as_it_was, which
       lists build/ before and after

Commit 4131a25 made our own checks judge dummies, rings and unit orientation
from the layout. The cases below were planted to see what the new checks catch.
Each run was made in a copy of a commit of this branch (``git archive``) with
the patch from tests/faults applied by ``patch -p1``. In that copy we ran
``make -j 2 build``, ``make check`` and ``signoff run
signoff/primitives.toml --only drc,lvs -j 3``. Commits b35606a, 3c5b8f8 and
bdd02c2 carry the layout and check code of 4131a25 unchanged, and add only
the patches, a test change and the fault entries. On an unpatched copy of
b35606a, ``make check`` passed all 23 gallery cells, and drc and lvs passed
23 of 23. ``make check`` in the unpatched worktree at bdd02c2 passed all 23
cells too.

The first five cases are ``[[fault]]`` entries of the gallery configuration.
On a copy of bdd02c2, ``signoff run signoff/primitives.toml --only faults -j
3`` passed 13 of 13 faults, which includes the eight earlier ones. The other
four rows are measured mutations that have no entry. The mirrored_unit patch
flips a unit in every pair, so its run also covers every pair cell,
tc_tile_nwell and tc_pair_p2s. A message quoted for one cell stands for the
same message on the other cells named in that row.

floating_cap_dummy and small_end_dummy were first run on b35606a, where
``make check`` failed them as in the table but drc failed too. The joining
metal4 of the capacitor dummy lay within 0.3 um of the generator's metal4
over the bottom plate contacts (met4.2 on both arrays), and the narrow
dummies of the 5 um pairs, drawn from the bottom of their rows, broke metal1
spacing (met1.2 on tc_pair_n2, tc_pair_n2d, tc_pair_p2, tc_pair_p2s and
tc_tile_nwell). In 3c5b8f8 the metal4 runs onto the generator's metal4, and
the narrow dummies are raised to the middle of their rows.

.. list-table:: Planted cases on the landed checks
   :header-rows: 1
   :widths: 14 22 40 8 8 8

   * - Case
     - Patch
     - ``make check``
     - drc
     - lvs
     - Run
   * - dummies_on_drains
     - the end dummies of every pair tied to D1 in row 1 and to D2 in row 2
       (gate, source and drain, with the body on the well or substrate)
     - fails on the seven pairs and tc_tile_nwell (15 of 23 cells pass),
       structure: "MD_1 at the left end of row 1 is not a tied-off dummy:
       the layout wires it as sky130_fd_pr__nfet_g5v0d10v5 20/2 g D1 s/d D1
       D1 b VSS" on tc_pair_n8
     - pass, 23 of 23
     - pass, 23 of 23
     - b35606a
   * - floating_cap_dummy
     - in each capacitor array the dummy at the left end of the first row of
       units has its top plate joined to its bottom plate and is off VSS
     - fails on tc_cap_pair2 and tc_cap_comp, structure: "C1 has a unit at
       10.760, 13.500 um beside a unit on its left whose plates are on
       net_0_10_8_m3 and net_0_10_8_m3, not both on the dummy net VSS" on
       tc_cap_pair2. Wiring balance also fails tc_cap_comp (C1B to VSS
       8.76 fF, C2B to VSS 9.61 fF).
     - pass, 23 of 23
     - pass, 23 of 23
     - 3c5b8f8
   * - small_end_dummy
     - the end dummies of every pair drawn at 0.8 of the unit width
     - fails on the seven pairs and tc_tile_nwell, structure: "dummy MD_1
       of nfet_g5v0d10v5 16/2 at the left end of row 1 differs from the
       units' nfet_g5v0d10v5 20/2" on tc_pair_n8
     - pass, 23 of 23
     - pass, 23 of 23
     - 3c5b8f8
   * - open_outer_ring
     - the outer ring of the double ring has no top side
     - fails on tc_pair_n2d only, structure: "an n ring around group pair is
       open on its top side (its box from -1.960, -1.960 to 10.380,
       16.720 um)"
     - pass, 23 of 23
     - pass, 23 of 23
     - b35606a
   * - mirrored_unit
     - M1_1 of every pair drawn flipped left to right
     - fails on the seven pairs and tc_tile_nwell, structure: "unit M1_1 in
       the left half of row 1 is drawn flipped left to right, and the other
       units of that half upright" (XB/M1_1 and XT/M1_1 on the tile).
       Wiring balance also fails tc_pair_p12, tc_pair_n8, tc_pair_p16,
       tc_pair_n2 and tc_pair_n2d (D1 to VSS 14.29 fF, D2 to VSS 11.82 fF on
       tc_pair_n8).
     - pass, 23 of 23
     - pass, 23 of 23
     - b35606a
   * - floating_rails
     - the rail tracks of every pair, ring and mirror no longer land on the
       ring
     - fails in ``signoff extract``, whose match of tc_pair_p2s fails (port
       S open), so no cell is judged. With the other 22 cells (see below)
       the structure check fails all 16 other cells that the patch touches.
     - pass, 23 of 23
     - fails on tc_pair_p2s only
     - b35606a
   * - half_length_res_dummy
     - the dummies at both ends of every string row drawn at half the unit
       length, both heads still tied to the ring
     - fails on all four strings, structure: "dummy RD_1 of
       res_high_po_0p69 0.69/5 at the left end of row 1 differs from the
       units' res_high_po_0p69 0.69/10" on tc_res_pair2
     - pass, 23 of 23
     - pass, 23 of 23
     - b35606a
   * - open_outer_ring_right
     - as open_outer_ring, with the right side missing
     - fails on tc_pair_n2d only, structure: "an n ring around group pair is
       open on its right side". Wiring balance also fails it (G1 to VDD
       0.66 fF, G2 to VDD 0.09 fF).
     - pass, 23 of 23
     - pass, 23 of 23
     - b35606a
   * - wiring_against_names
     - the first two units of the first row of every pair exchange their
       drain and gate wiring and keep their names
     - fails on the seven pairs and tc_tile_nwell, centroid: "centroids
       differ by 720.0 nm in group pair (M1 and M2)" on tc_pair_n8 and
       280.0 nm on tc_pair_p16. Structure and wiring balance pass on both of
       those cells.
     - pass, 23 of 23
     - pass, 23 of 23
     - b35606a

Because floating_rails stops ``make check`` before any cell is judged, we ran
``make check CELLS="..."`` in the same copy with every gallery cell but
tc_pair_p2s. It passed 6 of 22 cells, the strings and the arrays, which the
patch does not touch. The three rings, the other six pairs and the six
mirrors fail structure with an end dummy whose terminals are all on one
unlabelled net ("MD_1 at the left end of row 1 is not a tied-off dummy: the
layout wires it as sky130_fd_pr__nfet_g5v0d10v5 20/2 g net_0_6_1_04 s/d
net_0_6_1_04 net_0_6_1_04 b VSS" on tc_pair_n8). The earlier review found
10 of 16 touched cells passing every check, and none does now.

In the run on b35606a tc_tile_nwell failed all three columns with "0
unlabelled nets of the layout and 4 nets of build/extracted/tc_tile_nwell.spice
stand in one place of the netlist", which did not name the dummies. The trace
then keyed each net by KLayout's cluster id, which KLayout numbers within each
placed cell, so a net that stays inside a placed pair took the label of a top
cell net of the same number. The trace now flattens a copy of the layout
first (commit a0ab01f). The same patch and ``make check`` on every cell but
tc_pair_p2s, run again on a copy of ad50f11, fail tc_tile_nwell with "XB/MD_1
at the left end of row 1 is not a tied-off dummy: the layout wires it as
sky130_fd_pr__pfet_g5v0d10v5 5/1 g net_0_78_1_1 s/d net_0_78_1_1 net_0_78_1_1
b VDD", and fail the other 16 touched cells (tc_mirror_n11 among them) as
before, while the strings and arrays pass.

The random-size study (``studies/random_sizes.py``, outside CI) was run again
with these checks and seed 2027. It drew 14 pairs and rings on commit 1400a8d
and, with ``--kinds mirrors``, 14 mirrors and strings on commit 5d6a1b1. All
28 passed signoff's drc and lvs and ``taycell check``. The study now draws a
cell again when the gallery refuses it while drawing its layout (a mirror too
short for its tracks stopped the first mirror run), and it can draw 1:1
mirrors, though this seed drew none. The 1:1 mirror is covered by the gallery
cell and the tests named above.

The wiring_against_names patch had stopped applying when the pair's rows
moved into the shared group drawer, so the expected failure of
tests/test_check_gallery.py ended at ``patch`` and never reached the checks.
The patch now edits the slots that ``draw_pair`` hands to the drawer, and the
test requires the centroid failure.
