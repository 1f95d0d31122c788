.. ---------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and covering tests
.. ---------------------------------------------------------------------------

======================
Design review table
======================

1 Scope
=======

This table follows each finding of the design review record of the
architecture, and each case of the second review of the plan, to the fix and
to the test or run that covers it. A finding is closed only when its test or
run exists and passes. Steps refer to the order of work in section 14 of the
architecture.

2 First review
==============

The findings of the design review record are listed below by their section
number in that record.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 2.1
     - The single pMOS pair cannot reach VDD/2 + 0.3 V. At ss_1v62_m40C the
       pair's top is 0.67 V or less against 0.81 V of bias and 1.11 V at the
       top of the sweep.
     - high
     - The input-range inequality is a hard sizing check from the tables at
       all nine corners. The wide variant adds an nMOS pair in a folded
       cascode. The paper variant records three attempts on its misses.
     - tests/test_moccii_size.py, test_paper_pair_of_one_micron_misses_the_input_range:
       an L = 1 um pair fails the check at ss_1v62_m40C. ``make size``
       predicts input_top_v at every corner. The bias bench prints the tail's
       V_SD at both ends of the sweep, on the schematic (finding 8.3).
     - covered now; the paper variant's rows stay open in signoff/pending
   * - 2.2
     - The paper's diode stacks carry nanoamperes at 1.8 V, so the 4·IBIAS
       sink collapses.
     - high
     - Every bias comes from IBIAS through mirrors and current-fed diodes. The
       supply equation names every branch and keeps 10 uA of margin.
     - tests/test_moccii_size.py, test_diode_stack_across_the_supply_is_dead:
       three 10/1 diodes across the supply carry under 1 % of IBIAS at
       ss_1v62_m40C and at tt_1v80_27C. The sizing derives every bias from
       IBIAS and predicts supply_ua by named branch. The dc bench prints
       idd_ua at every corner in sign-off, and the bias bench the sink
       current and the cascode margins on the schematic (finding 8.3); the
       wide schematic meets supply_current at all nine. In the
       wide sign-off run of reports/moccii-wide.md the sink carries 101.8 uA at
       ss_1v62_m40C and 102.5 uA at ff_1v98_125C. The sink is sized for
       4·IBIAS plus the 3.125 uA of the VC diode, which returns into node S,
       so MN1 to MN4 share 98.7 uA and 99.4 uA, within 2 % of 100 uA. The
       margins of MNB3, MPB1 and MPB9 are 31 mV, 73 mV and 75 mV at
       ss_1v62_m40C, and 62 mV, 114 mV and 113 mV at ff_1v98_125C. The sink
       is aimed at 35 mV at tt, so that MN1 and MC1 keep their room at
       125 °C (finding 2.8).
     - covered now
   * - 2.3
     - Both variants were built into the same paths, so one variant's run
       judged the other's circuit.
     - high
     - The variant is in every generated path, the configuration is named
       moccii-$variant, pending rows are narrowed per variant, and
       ``make cells`` rebuilds only netlists and layouts.
     - tests/test_cells.py: after ``make cells`` in a copy of the project,
       the two variants' netlists and layouts lie in separate paths, and the
       paper variant's array holds no MC device, in its netlist and in the
       devices extracted from its layout. Sign-off runs each variant into
       its own folder, build/signoff/moccii-paper and moccii-wide.
     - covered now
   * - 2.4
     - A probe at the X port measures Rx over the cell's X impedance, since
       the loop closes inside the cell.
     - high
     - The loop bench copies the netlist, splits the OA input gates from X and
       inserts a Tian probe, cross-checked once against T = H/(1 - H).
     - tests/test_loop.py: a netlist without a gate on X fails, the split
       operating point of the wide schematic equals the unsplit one within
       10 uV, the probe gives the margin of a two-stage linear loop within
       2° of the hand figure, and on the wide schematic at tt_1v80_27C it
       agrees with H/(1 - H) of the closed loop within 2° in margin. The
       loop bench runs at every corner in sign-off and splits both pairs'
       gates of the wide variant.
     - covered now
   * - 2.5
     - The simple second-pole estimate gives 169 MHz where the full
       expression gives 110 MHz, so a sizing aimed at 50° lands at 36°.
     - medium
     - The full two-pole expression with its right-half-plane zero, sized at
       the slowest corner with high capacitance. The bandwidth prediction
       includes the output zero.
     - tests/test_moccii_loop.py, test_full_second_pole_is_110_mhz_where_the_simple_one_says_169,
       and the numerical model against an ngspice AC run of the same linear
       elements. ``make size`` sizes CCOMP for the margin at every corner and
       Y. reports/moccii-wide.md puts loop.pm_deg beside the prediction at
       every corner. A model of G, X and S alone predicted 50° to 54°
       where the bench measured 3.1° to 19.0°: the OA's mirror node, about
       2.5 pF at 1/gm of about 21 kOhm, and its fold nodes put poles near
       the 6 MHz crossing. The loop model now solves the wide OA's own
       nodes and VB, broken as the bench breaks the loop, and CCOMP is
       sized with it. In the wide sign-off run of that report the bench
       measures 49.2° (ff_1v98_m40C) to 62.1° against 50.8° to 69.0°
       predicted, 55.5° against 54.9° at tt_1v80_27C. The model runs 14°
       high at ff_1v62_m40C, where a pair whose tail has left saturation
       still conducts and the operating point takes it as off.
     - covered now for the wide variant
   * - 2.6
     - g_ds of MN1 keeps the paper variant's ZP transconductance at 10.95 uS
       or more even at L = 8 um, and long devices put the second pole near
       7 MHz.
     - medium
     - The tables reach 8 um, and three real attempts are recorded. The
       paper variant's rows and its mn3_half_width fault stand as pending
       rows with this analysis. The wide variant must close them.
     - tests/test_moccii_size.py, test_paper_variant_at_four_microns_is_above_the_zp_window:
       the paper sizing at L = 4 um predicts gm_zp above 10.5 uS. The
       first attempt is recorded in reports/paper-attempts.md. The dc and ac
       benches are not built yet.
     - prediction covered now; benches not built, step 4
   * - 2.7
     - The tables cover too few drain voltages, lengths and no body bias.
     - medium
     - VDS from 0.05 V to 1.98 V, VSB of 0 V to 1.0 V, L to 8 um, the
       generator's finger widths, five process and temperature pairs. A
       lookup outside the grid is an error.
     - tests/test_gmid.py: lookups at VDS = 1.0 V, L = 8 um and VSB = 0.25 V
       (nfet_01v8, tt), and at two other points of pfet_01v8 at ss -40 °C
       and nfet_01v8 at ff 125 °C, agree with a direct operating point of
       the same device within 2 % on ID, gm and gds. A point just past each
       edge of VDS, VSB, gm/ID and ID/W fails and names the axis and value,
       and so do a length and a finger width off the grid.
     - covered now
   * - 2.8
     - At X = 0.51 V on every 1.62 V corner a cascoded MN1 runs out of
       headroom.
     - medium
     - The headroom inequality, body effect included, is a hard sizing check
       for every stacked device at both ends of the sweep. VC comes from a
       diode on node S. VB comes from a copy of MN3 at MN3's current
       density on a foot in triode, so that S no longer rises by the fall
       of MN3's V_GS from -40 °C to 125 °C. MC1 to MC4 are 2 um long.
     - tests/test_moccii_size.py, test_headroom_is_judged_with_x_at_0v51_at_every_1v62_corner:
       the prediction judges MN1 (paper) and MC1 (wide) with X at 0.51 V at
       all four 1.62 V corners. tests/test_moccii_size.py,
       test_vb_stack_against_an_operating_point and
       test_node_s_rises_less_than_mn3_falls_from_cold_to_hot cover the VB
       stack. The bias bench prints the margins of MN1, MC1, MNB1 and MNB2
       at the sweep bottom on the schematic (finding 8.3). In the wide sign-off run
       of reports/moccii-wide.md they are 73 mV, 59 mV, 52 mV and 34 mV at
       ss_1v62_125C, 65 mV, 85 mV, 53 mV and 19 mV at ff_1v62_125C, 68 mV,
       193 mV, 26 mV and 49 mV at ss_1v62_m40C, and 60 mV, 215 mV, 28 mV
       and 35 mV at ff_1v62_m40C. Node S is 0.153 V at ss_1v62_m40C and
       0.219 V at ss_1v62_125C, where it was 0.233 V and 0.340 V with a
       lone VB diode. Every transconductance and linearity row holds at all
       nine corners. The sink keeps under 50 mV at several corners, which
       the prediction lists and brief:sizing:moccii states.
     - covered now; the 50 mV aim is short on the sink
   * - 2.9
     - A prototype settled with X at VDD and MN1 off at several 125 °C
       corners, and gave 1.5 % nonlinearity on ZP at ss 1.62 V, -40 °C.
     - high
     - A startup row and bench. The headroom equation of 2.8 governs the
       1.62 V linearity.
     - The startup bench runs at all nine corners in sign-off, with no node
       initialised. Two more stable states were found by the dc sweep and
       removed by design. With G at VDD, MN2 and MC2 tied node S to the
       0.9 V ZP source and MN1 held X just above S. A latch guard (MGS, MGB
       and MGP) now pulls G down to S once MN3 has nearly stopped. The VCN
       diode was fed from PB, whose branch VCN cascodes, and that loop held
       VCN near 0.35 V with the IBIAS pin far above VDD. The VCN diode is
       now fed from VCP. In the wide sign-off run of reports/moccii-wide.md the wide
       schematic settles in 1.87 us to 2.28 us at all nine corners, and its
       dc sweep follows the line at every corner. The paper schematic
       settles 9.2 mV to 14.1 mV from Y, its systematic offset, so its
       startup row has no figure, as signoff/pending states.
     - covered now for the wide variant

3 Second review
===============

The cases of the second review were found by reading the plan. Each was
checked by the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - case
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 1
     - Mismatch is simulated for the offset only. Mismatch between MN1 and
       MN2 scales the ZP transconductance, and the pair offsets of the wide
       OA bend the transfer where control passes from one pair to the other.
       No row sees either.
     - high
     - The dc bench also runs with the 40 fixed mismatch seeds, and its
       transconductance and linearity figures must hold in every sample.
       The sizing gets a matching equation for MN1 to MN4 and one for the
       difference of the two pair offsets.
     - ``make study-mismatch`` (benches/study/mirror_mismatch.sp, 40 pairs
       of nfet_01v8 10/0.5 at 24.9 uA, tt with mismatch, 27 °C, seed 1)
       gives a current ratio with σ = 3.28 % and 3σ = 9.85 %, so the case
       holds. The hand figure 4.8 mV·um / √5 um² = 2.15 mV times the run's
       gm/ID of 15.8 /V gives 3.4 %. The case assumed 0.9 % per mV, but
       gm/ID at 25 uA is 15.8 /V, so the miss is larger than stated.
       The six _mc rows run the dc bench over the 40 seeds in sign-off. In
       the wide sign-off run of reports/moccii-wide.md every sample holds, gm_zp from
       9.96 uS to 10.35 uS and nonlin_zp at most 0.23 %. Every sample of
       the paper variant misses, as signoff/pending states.
     - covered now
   * - 2
     - The wide OA's gm about doubles where both pairs conduct inside
       VDD/2 ± 0.3 V, while the loop bench measures the margin at VDD/2
       only.
     - high
     - The loop bench steps Y across VDD/2 ± 0.3 V at every corner and prints
       the smallest margin as pm_deg. CCOMP is sized for the largest combined
       gm of the two pairs.
     - The loop bench runs at Y = VDD/2 - 0.3 V, VDD/2 and VDD/2 + 0.3 V at
       every corner and prints the smallest margin. In the wide sign-off run
       of reports/moccii-wide.md at tt_1v80_27C the margins are 56.7°, 55.5°
       and 60.6° from the bottom of the sweep up, the smallest at VDD/2.
     - covered now

4 Findings of the table build
=============================

The table build of ``make tables`` showed the cases below. Each is either
handled by the lookup or listed for the sizing that reads the tables.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - case
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 1
     - Without the ngspice option wnflag=1 the kit's bin is picked by the
       total width of a multi-finger instance. An nfet_01v8 of W = 8 um and
       nf = 4 then carried a different current a finger than one of
       W = 2 um and nf = 1 at the same bias.
     - high
     - Every deck of the flow sets wnflag=1 through the kit module.
     - tests/test_gmid.py: eight 2 um fingers at tt agree with the
       single-finger table within 2 % on ID, gm and gds.
     - covered now
   * - 2
     - The kit's ss and ff threshold shift depends on the instance's total
       width, while every table device is a single finger. Eight 1 um
       fingers of nfet_01v8 at ff 125 °C, L = 0.5 um and gm/ID = 15 /V
       carry about 9 % less current than the table gives.
     - medium
     - The sizing adds the shift of the instance's total width at ss and
       ff, or picks finger widths where it is small. Not built yet.
     - tests/test_gmid.py, test_multi_finger_device_at_ff_agrees_with_the_table,
       is a listed miss that records the difference.
     - open, for the sizing
   * - 3
     - gm/ID of pfet_01v8 rises again by up to about 2 /V in weak
       inversion, so one gm/ID has up to three values of VGS.
     - medium
     - A gm/ID lookup takes the crossing at the highest VGS, the one
       nearest strong inversion.
     - tests/test_gmid.py: two curves with a second hump, one below and one
       above the asked gm/ID, each give the last crossing.
     - covered now
   * - 4
     - A straight line in VSB between 0 V and 0.2 V put the pfet_01v8 lookup
       at VSB = 0.1 V 1.9 % high on ID, because the body effect bends VGS
       like a square root.
     - low
     - The lookup interpolates through three VSB points.
     - tests/test_gmid.py: the three direct operating points, two of them
       between VSB grid points.
     - covered now
   * - 5
     - Short pMOS devices leak about 17 nA/um at V_SG = 0 at ff 125 °C, so a
       wide L = 0.15 um pair device at 2 uA is nearly off its gate.
     - medium
     - The report prints the leakage, and the sizing of the OA pairs has to
       keep the pair devices' width times their leakage small against the
       tail current.
     - reports/gmid.md, section 4.5.
     - open, for the sizing
   * - 6
     - The wide OA's nMOS pair has its source up to about 0.84 V above the
       substrate at the top of the 1.98 V sweep, past the 0.6 V of the
       first grid.
     - medium
     - The tables reach VSB = 1.0 V.
     - ``make size`` looks the nMOS pair up at its own source voltage at every
       corner.
     - covered now
   * - 7
     - Below L = 0.26 um Magic interleaves the gate contacts of a two-finger
       unit, and the bottom contacts met the source and drain wires of the
       layout generator: the oa_pair cell at L = 0.25 um failed DRC and LVS
       in sign-off.
     - high
     - The tables add L = 0.3 um, the generator refuses shorter units, and
       the sizing refuses a central-cell group under 0.26 um.
     - tests/test_devices.py and tests/test_moccii_size.py refuse L = 0.25 um
       for a unit and for a central-cell group. Sign-off of both variants
       with the pMOS pair at L = 0.3 um is clean in DRC and LVS.
     - covered now

5 Review of revision 3
======================

The findings of the review of revision 3 in the design review record are
listed below by their number in that record.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 4.1
     - The smallest input pairs that the offset allows put 61 fF to 81 fF
       on X, and gm_a·gm1 spreads by 2.36, so one CCOMP at G gives a first
       fall of 24 MHz at ss_1v62_125C.
     - high
     - C_loop and C_out from the tables, both placements predicted over the
       whole spread.
     - tests/test_moccii_loop.py, test_pair_capacitance_at_x_against_an_ac_run:
       the predicted share of both pairs in C_loop is within 20 % of an AC
       run of the real pairs driven at X with Y held. ``make size`` predicts
       both placements at every corner and three values of Y. The wide
       variant still misses bandwidth and peaking, as brief:sizing:moccii
       states. reports/moccii-wide.md puts the predicted margin, bandwidth
       and peaking of the chosen Miller placement beside the loop and ac
       benches at all nine corners, the loop bench taking the smallest
       margin of three values of Y. The wide schematic's margin holds at
       all nine corners. ZP rises 15.3 dB to 20.6 dB near 5.6 MHz to
       7.9 MHz and never falls 3 dB inside 10 GHz, since the outputs copy
       the current into C_X, which holds the Miller CCOMP. The record of
       attempts on the wide variant's output bandwidth runs both placements
       on the schematic: CCOMP from G to VSS leaves the loop unstable at
       every corner, and with the OA's tails at a sixth its margin stays
       under 21°.
     - prediction and benches covered now, bandwidth rows open
   * - 4.2
     - Each pair alone cannot cover the sweep, and long narrow pairs open a
       dead band at the bottom of the sweep.
     - high
     - The wide check is a union: the pMOS pair covers VDD/2 - 0.3 V, the
       nMOS pair VDD/2 + 0.3 V, and the pMOS top lies above the nMOS bottom
       by the overlap of the [choices].
     - tests/test_moccii_size.py, test_wide_union_fails_with_long_narrow_pairs_and_holds_with_short_wide_ones:
       5/8 pairs leave no overlap at ss_1v62_m40C, and short wide pairs do.
       ``make size`` predicts pair_overlap_mv at every corner.
     - covered now
   * - 4.3
     - The compensation row mixed rad/s and Hz.
     - medium
     - Every frequency of the equations is in Hz.
     - tests/test_moccii_loop.py, test_equation_without_its_two_pi_fails_its_test:
       the planted patch tests/faults/compensation_two_pi.patch removes the
       2π of the Miller unity-gain frequency and the equation test fails.
     - covered now
   * - 4.4
     - The X resistance row held two expressions that differ by r_X/Rx.
     - medium
     - (Rx ∥ r_X)/(1 + T0), with Rx connected as in the zout bench.
     - tests/test_moccii_size.py, test_x_resistance_of_the_review_case:
       49 Ohm for r_X = 10 MOhm, A_OA = 100 and gm1 = 410 uS. In the wide
       sign-off run of reports/moccii-wide.md, zout.rx_ohm is 2.37 Ohm at
       tt_1v80_27C against 2.03 Ohm predicted, 16 % apart.
     - covered now

6 Review of revision 5
======================

The findings of the review of revision 5 in the design review record are
listed below by their number in that record.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 5.1
     - The constant-gm input stage cannot meet its own budget. gm/ID of the
       nMOS pair falls from 31.6 /V to 19.7 /V over temperature while that
       of the pMOS pair stays near 21 /V, so gm_a spreads by 1.58 against
       1.3.
     - high
     - Attempt 5 gives the nMOS tail a scaled copy of the steered current
       and tail laws chosen from the tables, predicted before the stage is
       drawn.
     - Not built yet. The input stage is the work of the issue
       "Constant-transconductance input stage of the wide variant,
       attempt 5 on its bandwidth". ``make predict`` already prints
       gm_a_spread at every corner and Y: 2.89 for the committed wide
       sizing.
     - open
   * - 5.2
     - Poles inside the OA at 3·f_u cost too much bandwidth: the two-node
       model gives 60.0 MHz without them and 43.0 MHz with a mirror doublet
       at 3·f_u.
     - high
     - The budget is 8·f_u or more, and the loop model solves every node of
       the OA, so the budget only reports.
     - tests/test_budgets.py: the pole of a diode node and the two poles of
       a mirror by hand, nodes outside the OA held, a pole in the right
       half plane failing by name; the full loop model's f_u and margin at
       tt within 20 % of the loop bench on the wide schematic, and a CCOMP
       twice as large outside it. At Y = VDD/2 that test's loop bench
       gives 70.2° at 1.67 MHz on the committed netlist, whose CCOMP is
       40.5 um a side, against 69.6° at 1.73 MHz by the corrected model of
       revision 6 without the extracted wiring, as the schematic has none.
       ``make predict`` prints oa_pole_ratio at every corner and Y: 2.10 at
       worst for the committed wide sizing, a predicted miss.
     - covered now; the budget is missed
   * - 5.3
     - The spread budget left out MN1, whose gm1/2 spreads by 1.40 on its
       own, so a flat gm_a still spreads the product by 1.80.
     - high
     - The budget is on f_u at every corner and value of Y, and the
       prediction fails it past 1.3.
     - tests/test_budgets.py: spreads just past and just inside 1.3 in both
       orders, and a point without a value. ``make predict`` prints
       fu_spread 5.08, gm_a_spread 3.22 and gm_half_spread 1.39 for the
       committed wide sizing with the corrected model of revision 6. The
       model of revision 5 printed 4.37, 2.89 and 1.40.
     - covered now; the budget is missed
   * - 5.4
     - Attempt 4's C_out budget conflicts with the headroom and the ZP
       window: 23 fF is left for MC1's drain, which costs 3 % to 7 % of ZP
       or 29 mV to 57 mV of headroom.
     - medium
     - Architecture 2.6 names the C_out floor, and attempt 4 becomes the
       search over today's circuit with every held row kept.
     - Attempt 4 of the record of attempts on the wide variant's output
       bandwidth, section 8: the search of 500 sets, the kept set signed
       off on the schematic, and the binding budget named.
     - covered now
   * - 5.5
     - The search could trade a held row for the open one, or rank a set
       with no figure above one with a number.
     - medium
     - Every row that the committed choices are predicted to hold is a hard
       constraint, the search maximises the smallest normalised margin of
       the open rows, a figure with no value ranks below every number, and
       ties keep the earlier set.
     - tests/test_moccii_search.py: a best set known by hand, equal sets in
       both orders, a set that wins on bandwidth but loses a DC row, a
       figure with no value in both orders, bounds that no set meets
       failing by name, garbled bounds, and a search of 8 sets on the wide
       variant.
     - covered now

7 Review of revision 6
======================

The findings of the review of revision 6 in the design review record are
listed below by their number in that record. The figures of the committed
wide sizing come from ``make predict`` on the change that added these rows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 6.1
     - Attempt 5 aimed at an f_u that the model cannot reach and does not
       need. The Miller estimate reads 55.7 MHz for a loop that crosses at
       19 MHz to 24 MHz.
     - high
     - The placement row compares p2,max, from C_G, C_X and C_loop at each
       corner's own gm1/2, with the model's own loop crossing.
     - tests/test_budgets.py: p2,max against a hand calculation (57.66 MHz),
       and placement ratios just past and just inside 1.2. ``make predict``
       prints p2_max_mhz and placement_ratio at every corner and Y: 4.53 at
       worst for the committed wide sizing. The candidate table of the
       record "Recorded attempts on the wide variant's output bandwidth",
       section 9.3, gives the crossing and p2,max over it for each
       candidate, from ``make candidates SETS=96``.
     - covered now
   * - 6.2
     - The node budget was set per node and did not add up: two mirror
       doublets at 8·f_u take the model from 60 MHz to 46 MHz.
     - high
     - One budget of excess phase at f_u for every node beyond G and X
       together, 3.5° or less, all nodes solved at once and their
       capacitances taken to a hundredth together.
     - tests/test_budgets.py: one inner pole at 20 MHz and at 80 MHz
       against atan(f_u/p) - atan(f_u/100p), a phase just past and just
       inside 3.5°, and the scaling that keeps a coupled node its
       capacitance to ground. ``make predict`` prints excess_phase_deg:
       16.2° to 29.5° for the committed wide sizing.
     - covered now; the budget is missed
   * - 6.3
     - The decoupling rule for bias nodes was inverted: a capacitor only
       lowers VB's pole.
     - high
     - Each bias node that signal couples into gets a capacitor sized
       against that coupling, with its charging time predicted at
       ss_1v62_m40C.
     - tests/test_candidates.py: the charging time of a capacitor against
       the architecture's figure (3.54 us), a capacitance just past the
       start-up row, and a charging current with no value failing. Each
       candidate file in sizing/candidates places a cap_mim_m3_1 on VB,
       which the loop model solves as a node of its own, and ``make
       candidates`` draws its side with the other choices. The prediction
       prints charge_us.VB at ss_1v62_m40C. The schematic writer draws no
       decoupling capacitor yet, which waits for the drawn candidate.
     - covered in the prediction; drawing open
   * - 6.4
     - The nulling resistor law did not raise the ceiling, and the p2 form
       of 6.2 lacked the Rx term (20 MHz against 46.8 MHz).
     - medium
     - 6.2 takes p2 from the determinant with the Rx term, and the model
       predicts the resistor's pole pair.
     - tests/test_budgets.py: the Miller pole with and without the Rx term
       against the review's 46.8 MHz and 20 MHz. tests/test_candidates.py:
       the nulling law against the architecture's 174 kOhm, the pole pair
       of the model against a hand determinant, a resistor twice as large
       leaving the hand figure, the triode conductance of MRZ against a
       direct operating point of the same device within 10 %, and the
       resistor's node kept with CCOMP in the excess phase. MRZ is an
       nfet_01v8 in triode, biased by the replica MPR, MRR and MNR.
     - covered in the prediction; drawing open
   * - 6.5
     - The current budget had no room for the resistor's replica: eight
       branches at IBIAS/16 leave 2.5 uA of margin against 4 uA.
     - medium
     - Every branch is named and judged: IBIAS/16 or less each, 11 uA or
       less together, the OA 20 uA or less, 156 uA or less on the
       schematic.
     - tests/test_budgets.py: each row just past and just inside, the
       largest branch in both orders, a missing OA branch failing by name,
       and a current with no value judged a miss. ``make predict`` prints
       branch_ua, bias_ua, oa_ua and supply_schematic_ua at every corner,
       from mirror currents at each device's own drain voltage. The
       committed wide sizing, at IBIAS/8, misses the branch row.
     - covered now; the branch row is missed

8 Findings of the top-cell layout
=================================

The findings below came up while the top cell moccii was drawn, extracted
and signed off. The figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 8.1
     - The wide variant's blocks of many rows failed Magic's latch-up rules
       LU.2 and LU.3 (2096 and 41 places), since a diffusion lay more than
       15 um from any tap.
     - high
     - Each block of the top cell carries a strip of tap and li between
       each two rows, joined to its ring on both sides.
     - ``signoff run signoff/moccii.toml -D variant=wide``: DRC passes in
       both decks. tests/test_check_layout.py: a ring whose holes lie
       between strips holds the gates in either hole, and a gate under a
       strip fails.
     - covered now
   * - 8.2
     - The first paper top cell put 201.6 fF of wiring on X, mostly
       coupling to S, ZP, P1 and P2 from neighbouring tracks of 480 um.
     - high
     - X takes the first track slot of each row with an empty slot beside
       it, the units on X sit at the channel end of their rows, the X trunk
       comes first in the channel, and a Miller CCOMP keeps its bottom
       plate on G.
     - reports/moccii-paper.md, section 7, from the extracted netlist of
       the sign-off run: 114.5 fF on X, 32.8 fF of it to ground and 13.3 fF
       to G. tests/test_parasitics.py checks the sum against a hand
       calculation and an ngspice run of the same capacitors.
     - covered; X's 114.5 fF stays above the 60 fF budget of section 2.6
   * - 8.3
     - The dc bench probed devices by name, which the extracted netlist
       renames, so every extracted run of it was void.
     - high
     - The dc bench keeps the node voltages, and the device margins move
       to the bench bias, which no row reads and only ``signoff sim ...
       bias --schematic`` runs.
     - ``signoff sim signoff/moccii.toml bias --schematic --corner
       tt_1v80_27C -D variant=paper`` prints every margin.
     - covered now
   * - 8.4
     - With R and C, Magic's extraction of the paper top cell holds 28297
       resistors, and one dc sweep did not finish in 14 minutes under
       signoff's ngspice set-up, against 19 s without HSPICE compatibility
       mode.
     - high
     - The benches run on Magic's extraction with C only, its parallel
       fingers merged by ``make extracted``, and ``make rc-check`` compares
       the dc and ac figures at tt_1v80_27C on the C and the R and C
       extractions of the paper variant. The wide variant's R and C
       extraction is not checked, since one dc sweep of it ran over 9
       minutes in 3.6 GB. The item stays open in signoff/pending as a fault
       of the tool.
     - tests/test_rc_check.py: each tolerance just past and just inside,
       a change in both orders, a bandwidth on one netlist only, a listed
       miss that holds again, and a missing figure, netlist, bench or list
       failing. tests/test_fingers.py: merged fingers against a hand sum
       and against an ngspice run of the fingers. On the paper top cell at
       tt_1v80_27C, the merged netlist gives gm_zp 11.4364 uS against
       11.4367 uS for Magic's fingers, and peaking 28.38 dB against
       27.92 dB. ``make rc-check`` lists the supply current (1.06 %) and
       the nonlinearity (0.29 to 0.46 points) as moved by wire resistance.
     - open, tool
   * - 8.5
     - KLU, which the benches use for speed, has no noise analysis.
     - medium
     - The noise bench asks for SPARSE in its own deck.
     - The paper sign-off run gives noise_zp at all nine corners.
     - covered now
   * - 8.6
     - The central cells' nets were taken by their own names in the top
       cell, which shorted the wide OA pair's drains FN1 and FN2 to MIRROR
       and G. The first wide LVS found it.
     - high
     - The top cell maps each central cell's port to the circuit's net, by
       the same function that the schematic writer uses.
     - ``signoff run`` LVS of both variants, and tests/test_xschem.py on
       the port map of the wide OA pair.
     - covered now
   * - 8.7
     - At ss_1v62_m40C the paper variant settles in either of two states on
       its extracted netlist. Magic's capacitance netlist with one device
       a finger gave gm_zp 19.0 uS, nonlin_zp 326 % and a loop gain of
       -118 dB at 1 kHz, while the same netlist with its fingers merged
       gives 11.89 uS, as the schematic does.
     - medium
     - None yet. The paper OA's single pMOS pair leaves its range at that
       corner (risk R2), which the recorded attempts on the paper variant
       found out of reach.
     - No test holds the second state. The figures come from two sign-off
       runs of the paper variant on this change, before and after the
       fingers were merged.
     - open
   * - 8.8
     - The sizing carried 10 fF of wiring at X and none at G, so CCOMP of
       29 um, sized for 50° on the schematic, left the extracted wide loop
       25.4° to 41.5° of margin. The extraction put 409 fF on X and 759 fF
       on G.
     - high
     - ``make wiring`` writes every capacitor between two nodes of the
       extracted wide top cell into a wiring file, which the sizing takes
       in place of the allowance at X, and the loop model solves those
       capacitors with the devices. The grid of CCOMP's sides runs to 60 um
       in place of 40 um, which the wiring asked for, and CCOMP grew to
       40.5 um, which a sizing on the new layout's extraction kept. ``make wiring-check``
       fails in CI where the committed file no longer matches the built
       layout.
     - tests/test_wiring.py: the pairs of a hand netlist, the circuit's
       names of extracted nets, a garbled file, a capacitor just past the
       rounding in both orders, the allowance beside the file, and the
       check on a moved capacitor and a missing extraction.
       tests/test_budgets.py: the model with the committed wiring against
       the loop bench on the schematic with the same capacitors, 54.1°
       against 54.7° at tt_1v80_27C, and the wiring taken twice outside
       3°. The wide sign-off run of this change measures 50.3° to 60.7°
       against 50.2° to 62.4° predicted.
     - covered now
   * - 8.9
     - When one output never fell 3 dB, the ac bench's post exited with an
       error, so sign-off took none of its figures, and bw_zp, which held,
       failed with bw_zm1.
     - medium
     - The post leaves out the bandwidth of an output that never falls,
       names it in a note and exits 0, so that sign-off fails that row
       alone.
     - tests/test_ac.py: an output that never leaves its 3 dB band leaves
       its bandwidth and the spread unprinted and keeps the others, and a
       garbled sweep still fails the bench. In the wide sign-off run of
       that change bw_zp, read then as the first fall, held at all nine
       corners while bw_zm1 and bw_zm2 had no figure at ff_1v62_m40C and
       ff_1v98_m40C.
     - covered now
   * - 8.10
     - The response over Rx sets Rx by a parameter that both the ac deck
       and ``signoff sim --at`` define. ngspice keeps the first, which is
       signoff's, so a change of that order would run every Rx at
       100 kOhm unseen.
     - medium
     - The report fails when an output's transconductance at 1 kHz lies a
       factor of √2 or more from 1/Rx.
     - tests/test_report.py: a factor just inside and just past √2 on
       either side, and a run at twice 1/Rx, which fails.
     - covered now

9 Findings of the passband reading
==================================

The finding below changed how the bench reads the bandwidth rows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 9.1
     - The ac post read bandwidth as the first 3 dB fall, so wide outputs
       up 34 dB from 0.35 MHz held bw_zp.
     - high
     - The post reads the passband's end.
     - tests/test_ac.py, rises of 3.01 and 2.99 dB. Wide sign-off,
       0.348 MHz.
     - covered, rows open
