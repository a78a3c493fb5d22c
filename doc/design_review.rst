=============
Design review
=============

This table keeps one row per finding from the reviews of the architecture plan.
Changes to the architecture get the same review before they are built.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 35 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - A 0 to 200 fC search never upsets a DICE node. A plain node flips inside the first
       12.5 fC step of the sweep, so a Qcrit off by a factor of 2 still looks bracketed.
     - Qcrit is bisected on the log of the charge from 1 to 1000 fC after both ends are tried,
       and "above 1000 fC" counts as a result. A sweep of 17 charges spaced by 1.54 brackets it.
       Each strike integral must match Q within 1%, and a bare 10 fF node must give C VDD / 2.
     - tests/test_strike_search.py and tests/test_strike_decks.py (bare 10 fF node at 9.025 fC
       against 9 fC, nodes that flip at 0.9 fC and hold at 1100 fC), and dplat_bracket under
       ``signoff run`` at 0f7b030. Pending: dice_bracket
   * - R2
     - blocker
     - With dont_touch on the pulse nets, clock tree synthesis treats PULSE pins as clock
       sinks and fails. Without it, the pulse nets are buffered silently.
     - The pulse nets go to clock tree synthesis with -skip_nets through CTS_ARGS. The flow
       fails unless its log shows one skip per pulse net and the final netlist has no buffer
       on a pulse net.
     - pending: block flow (test on the CTS log and the final netlist)
   * - R3
     - blocker
     - About 15,000 characterisation transients take 55 to 165 core-minutes on their own, so
       CI cannot end within 60 minutes on a 2-core machine.
     - The budget is kept in core-minutes with a 2-core column. Transients are short, with
       adaptive steps under 5 ps and both data edges in one run. Constraint searches take
       10 steps from the neighbouring point, and Qcrit report runs stay out of the gated path.
     - .ci/run prints each step's time and doc/ci_times.md keeps them. A characterisation
       session takes 1.8 to 5.5 core-minutes, not the planned 1.5. The whole CI run took 680 s
       on 8 cores (``.ci/run`` at 8d6364a) and 1259 s on 2 (``taskset -c 0,1`` at 96060ab), and
       620 s on 8 cores with the layout gate (``.ci/run`` at 346fa51)
   * - R4
     - major
     - With D = 0.5 um, a drain 2.0 um away still collects about 13.5 fC of a 100 fC strike,
       while the partner of a flipped node can flip at about 2 fC.
     - The strike bench measures the partner Qcrit (Q_p) with the first node struck at
       100 fC and prints the separation D ln(100 fC / Q_p), which must not exceed 2.0 um.
     - dplat_partner under ``signoff run`` at 0f7b030, which printed 1.50, 1.61 and 1.47 um at
       tt, ss and ff, and the separation check in ``make check`` (reports/separation.md, least
       same-value distance 3.705 um at 7a30338). Pending: dice_partner
   * - R5
     - major
     - At ss, slow edges into 21 fF turn a 225 ps pulse into a triangle peaking near 79% of
       VDD. Its width reads 1.5 times the minimum write pulse while the real margin is near 1.
     - The minimum write pulse is found with pulses whose edges match the measured ones, and
       the pulse peak must reach 0.9 VPWR. The kit comparison quotes pulsed-latch setup, hold
       and clock-to-Q from CLK.
     - pulse bench (dipsel/pulse/bench.py and margin.py, tests/test_pulse_bench.py and
       tests/test_pulse_margin.py with its second deck), pulse_margin and pulse_swing under
       ``signoff run`` at 95ea034 (margin 2.08, 2.08 and 1.65 at tt, ss and ff) and the fault
       short_chain. Pending: the pgen_4 rows and the comparison from CLK
   * - R6
     - major
     - Under signoff's last-resort bench, the CLK to PULSE arcs are never compared with
       ngspice, though they set the hold of every pulsed latch.
     - Signoff first judges the pulse generators with function-less PULSE arcs. If it cannot,
       the bench also checks both CLK to PULSE delays and PULSE slews at one grid point
       within 5% or 2 ps of the tables.
     - signoff's logic and arcs checks could not judge pgen_1 (no second level of PULSE, no
       input sequence that shows a delay), so pgen_1 stands on the pulse bench, whose
       pulse_arcs row compares both delays and both slews at 0.04 ns and 10 fF.
       tests/test_pulse_second.py compares the width, CLK capacitance and energy with decks
       of its own. Pending: pulse4_arcs
   * - R7
     - major
     - On the kit's plain SPICE, dfxtp_1 comes out 6% to 42% fast against the kit's tables
       (median 25%), which sits at the bound for plain netlists.
     - dlxtp_1 and dfxtp_1 are characterised from netlists that ``signoff extract`` makes
       from the kit's layout, where the bound is 10%, and our cells are compared with those.
     - reference check of ``signoff run signoff/kitref.toml``, which passes at tt (median 6.5%).
       The kit's own tables lie 11% and 20% from ngspice at ss and ff, so those two corners
       stand in signoff/pending with their medians
   * - R8
     - major
     - A cut feedback gate left open in dplat_1 stops ngspice with a singular matrix, so the
       fault crashes instead of being caught. A patched placement also left the GDS unchanged.
     - The cut gate is tied to the rail that turns its device off, and the strike tool fails
       on any convergence warning. Each fault has a build step that regenerates what it
       touches, by relative paths.
     - the cut_cross_coupling [[fault]] of signoff/dipsel.toml, whose patch ties X1's pfet gate
       to VPWR in the CDL and the placement and whose build is ``make views`` (faults check of
       ``signoff run``)
   * - R9
     - major
     - The KLayout deck has no check for licon.5a, licon.5c, licon.8, licon.11, poly.7,
       poly.8 or difftap.8, and Magic's tech file gives licon.11 several values by context.
     - Each rule row names its source (KLayout deck or Magic tech file) and its context. The
       test parses both files and fails on a row that neither holds or whose value differs.
     - tests/test_rules.py
   * - R10
     - major
     - pfet_01v8_hvt at W = 0.42 um and L = 0.5 um stops ngspice at ss with "Pclm is not
       positive". A minimum-width long-channel pulse chain uses exactly this device.
     - A device test simulates every W and L in any CDL at tt, ss and ff and fails on any
       fatal message. Long-channel devices use L = 0.8 um or more.
     - tests/test_devices.py. The stop itself was not seen here: with the kit's HSPICE-compatible
       ngspice settings the size loads at ss (100, 25 and -40 C) without a fatal message, so that
       case stays in the test as a listed miss. The same runs gave 51.6 uA at ss against 18.8 uA
       at tt for this size, so long-channel devices keep away from W 0.42 to 0.43 um, L 0.45 to
       0.51 um. pgen_1's long stage (nfet 0.42 um and pfet 0.63 um, L = 1.3 um) passes the
       test at all three corners.
   * - R11
     - minor
     - Full DRC and LVS on the patched fault copies in pytest repeat work and were left out
       of the budget.
     - The LVS proof runs ``signoff extract`` on the one patched cell, and the DRC proof runs
       ``--only drc`` once. Both are counted in the pytest row of the budget. The copies stay,
       since no other run shows that lost_contact and tight_spacing pass the kit's decks.
     - tests/test_fault_copies.py (about 15 s in pytest on this machine). The CI budget table
       is pending with the characteriser.
   * - R12
     - minor
     - At ff, 1.95 V and 125 C a 2 fF dynamic node leaks slowly enough to hold for
       microseconds, so a 200 ns target passes trivially and a 10 us cap hides the result.
     - The longest clock phase is stated as 1 us and the row asks for 2000 ns. The search
       runs to 100 us and reports "above 100 us" when nothing fails.
     - pending: TSPC hold bench, tspc_hold

Second review
=============

The cases of the second review are listed below as they are taken up. Each was run on a
schematic netlist, because the cells involved are not drawn yet. The decks are in tests/cases/.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 35 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - DICE nodes of opposite value form sensitive pairs too. With X0..X3 = 0,1,0,1, a 100 fC
       strike that raises X0 through its p drain and lowers X1 through its n drain settles the
       latch at 1,0,1,0 (tt, 0.42 and 0.63 um pfets). In each stored state two of the four
       adjacent pairs upset the cell this way, and single strikes do not
       (review5_dice_pairs.sp).
     - Each adjacent pair, the p drain of a node at 0 with the n drain of its successor at 1,
       joins the pair, partner and separation checks in both stored states (narrowed by R14). The separation
       check measures across diffusion types, so such drains sit 2.0 um apart in any direction.
     - dplat_adjacent_pair under ``signoff run`` at 0f7b030, and the separation check in
       ``make check`` with the fault adjacent_pair under ``signoff run`` at 95ea034. Pending:
       dice_adjacent_pair
   * - S2
     - major
     - The pulse generator has no minimum CLK high or low time. On a schematic pgen_1 at ss
       with a 0.536 ns pulse into 20 fF, a CLK high phase of 0.3 ns gives a 0.200 ns pulse, and
       a low phase under 0.425 ns leaves the next pulse under 95% of full width (none at all
       under 0.275 ns). The timer still sees the full pulse from rising CLK
       (review5_pgen_phases.sp).
     - min_pulse_width_high and min_pulse_width_low on CLK of each pulse generator, taken as
       the shortest phases that keep the full pulse at rated load (width within 95% and peak at
       0.9 VPWR or more), go into Liberty and the datasheet.
     - the characteriser's minimum CLK phases of pgen_1 (tests/test_char_pulse.py) and
       pulse_clock_phases under ``signoff run``. The phases are timing groups of type
       min_pulse_width, as R17 asks. Pending: pulse4_clock_phases and the datasheet

Review of the supply tabs and the layout gate
=============================================

This review read a change of the plan that moved the three geometry rules out of signoff's spec
rows and settled the ct.4 conflict at the rails.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 35 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - blocker
     - A li1 pad around a rail mcon reaches 0.095 um past the rail's centre line, 0.16 um from
       the signal li1 of a mirrored kit cell in the next row (li.3). Moving the mcon inward
       merges it with the next row's rail mcon (ct.1).
     - No mcon in the rail band. VPWR and VGND reach the met1 rails through met1 tabs over the
       supply straps, each mcon 0.295 um from the rail's centre line (the relaxed ct.2 to the
       kit's rail mcons), with two tabs or more per rail. The upper met1 lane moved to
       1.905 um, below the VPWR tabs. VGND tabs go only where no route runs on the lower lane.
     - signoff's abutment check (``signoff run signoff/dipsel.toml``), ``make check`` at 0
       relaxed markers for plat_1, and the tab tests of tests/test_generator.py
   * - R14
     - major
     - Only half of the adjacent opposite-value pairs are sensitive: a pair upsets only where
       A at 0 gates B's pfet and B at 1 gates A's nfet. Checking every adjacent pair forbids
       good layouts, and a bench built on node numbering fails on a CDL numbered the other way.
     - The pairs come from the CDL's gate connections. Those pairs are struck and measured,
       and the reverse pairs are struck as a control that must not upset.
     - tests/test_strike_circuit.py (pairs of dplat_1's CDL and of strike_reversed.cdl, whose
       ring is numbered the other way), dplat_adjacent_pair under ``signoff run`` at 0f7b030,
       and the separation check, which takes the same pairs (test_sensitive_direction_is_measured
       and test_reverse_direction_is_not_measured in tests/test_separation.py). Pending:
       dice_adjacent_pair
   * - R15
     - major
     - signoff reads only rows of its configuration's name, so ``signoff run --release`` can
       pass while a dipsel-own:layout row is listed.
     - ``make release`` runs the layout gate with ``--release``, which refuses every
       dipsel-own:layout row, before ``signoff run --release``.
     - tests/test_layout_gate.py (release with listed rows fails, release with none passes)
   * - R16
     - major
     - One pending key per rule hides every new miss: with 60 ct.4 markers listed under one
       key, the tight_spacing patch adds li.3 markers and the gate still passes.
     - Rows are keyed by cell and rule with the exact count. The gate fails on an unlisted
       miss, on a count that differs from its row and on a row under which nothing fails.
     - tests/test_layout_gate.py (one above and one below a row, unlisted, stale, in both
       orders of two cells), and the tight_spacing and lost_contact faults under
       ``signoff run``
   * - R17
     - minor
     - signoff does not simulate min_pulse_width pin attributes, and the own row only shows
       that the pulse survives at the stated value, so a value twice too large passes.
     - Minimum pulse widths are timing groups of timing_type min_pulse_width, which signoff
       simulates at the value and 30% short of it. The own row also requires the pulse to be
       cut at 0.7 times the stated value.
     - pulse_clock_phases under ``signoff run``. signoff does not simulate pgen_1's
       min_pulse_width groups, because pgen_1 stands on the pulse bench, so the bench runs
       both sides at every slew of the table. The phase search goes below the CLK ramp, so
       0.7 times the value cuts the pulse at the slow slews too

Probes of the layout checks
===========================

The relaxed deck, the contact check and the frame test were run on layouts the project did not
draw and on planted faults. Each row is one case that got past them. Every case is kept as an
input in tests/cases/ with its expected result.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 35 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - A GDS holding the named cell and a second top cell whose li1 shapes are 0.10 um apart
       passed both checks.
     - One GDS reader for both checks and the LEF writer requires exactly one top cell, named
       as the cell, and names the top cells it found.
     - tests/test_foreign_layouts.py with layout_second_top, layout_one_top_cell and
       layout_li1_in_cell
   * - L2
     - major
     - The same li1 drawn in a parent cell that places the named cell passed.
     - The same rule as L1, since the parent is then the only top cell.
     - tests/test_foreign_layouts.py with layout_parent_cell
   * - L3
     - minor
     - The relaxed deck gave 0 markers on a named cell with no shapes.
     - The relaxed check refuses a cell without diff, poly or li1, which every cell of the
       library draws.
     - tests/test_foreign_layouts.py with layout_empty_cell and layout_no_diff, and the
       missing-layer tests of tests/test_relaxed.py
   * - L4
     - major
     - For a poly contact near p diffusion the contact check cleared only licon.14, so it
       reported room for a second cut that the relaxed deck marks under licon.9+psd.5a.
     - The contact check takes every spacing and enclosure rule on its cuts from the rule
       table, as the deck does, licon.9 inside npc included.
     - test_poly_contact_beside_diffusion_of_each_type and
       test_the_relaxed_deck_passes_the_second_cut_the_check_proposes in
       tests/test_contacts.py, with contacts_pdiff_near_pad and contacts_ndiff_near_pad
   * - L5
     - major
     - On the kit's tapvpwrvgnd_1 the deck read tap licons as poly contacts and gave licon.8,
       licon.8a and licon.9 markers, while the contact check refused the cell.
     - The deck derives poly licons without tap licons, and both checks refuse tap and via
       with one message from the rule table's list of layers it has no rules for.
     - tests/test_foreign_layouts.py with layout_kit_tap, layout_tap_licon and
       layout_field_licon, which also run the generated deck alone
   * - L6
     - major
     - A single cut whose overlap could not hold even one cut at the relaxed rules was filed
       as an exception. A 5 nm shift of one poly gate in plat_1 was filed this way.
     - A cut that is not legal where it is drawn is a miss.
     - test_licon_inside_licon_11_of_a_gate_is_a_miss, test_poly_contact_without_npc_is_a_miss
       and test_cut_shifted_in_a_drawn_cell_is_a_miss (contacts_gate_shift)
   * - L7
     - major
     - A 0.6 by 1.0 um diffusion with one licon under a 0.35 by 0.25 um li1 pad was an
       exception, although two licons fit once the li1 is extended.
     - Both layers of a single-cut overlap grow up to the relaxed spacing to other nets and
       layers and the cell outline, and a diffusion that forms a device grows only along its
       channel. Each exception names what blocks the second cut. The generator adds the second
       cut wherever the check finds room, so plat_1 and pgen_1 were redrawn without a width
       change.
     - test_small_pad_on_a_large_diffusion_is_a_miss, the fenced pad, device-width and
       free-end tests of tests/test_contacts.py, and ``make check`` at 0 contact misses
   * - L8
     - major
     - A 0.05 um cut in the n-well of a built GDS passed pytest and signoff.
     - The frame test also reads every built cell's GDS (wells, implants, areaid, li1 and met1
       rails) and both LEF copies' rails against the kit's edges.
     - test_built_frame_matches_kit and test_planted_frame_case in tests/test_frame.py, with
       frame_nwell_cut, frame_met1_rail_short and frame_hvtp_edge
   * - L9
     - minor
     - The layout command wrote its marker list to build/reports/relaxed.txt whatever GDS it
       checked.
     - ``--out`` names the folder for the deck and both reports. It defaults to build/reports
       only for build/gds and is required for any other folder.
     - test_another_gds_folder_needs_out and
       test_library_gds_folder_writes_deck_and_reports_to_build_reports in
       tests/test_layout_gate.py
   * - L10
     - minor
     - The deck's licon.11 is a separation check, which KLayout does not run between shapes
       that overlap, so a diffusion licon on a gate gave no marker. It was listed in
       signoff/pending.
     - Every spacing between two layers also marks their overlap.
     - test_diffusion_licon_beside_and_on_a_gate in tests/test_relaxed.py

Probes of dplat_1 and the strike tool
=====================================

These cases came up while dplat_1 and the strike tool were built and signed off. D1 to D4 were
fixed before the views were committed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 35 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - signoff's arcs check found dplat_1's D capacitance at 99.9 fF at tt against 5.2 to
       24.5 fF in ngspice. The characteriser took the worst charge over every input slew, and on
       a 1.5 ns edge into a pin that writes a storage node through an access device the driver
       also carries the contention current while the node resists.
     - Pin charge is taken at the fastest slew only, at the worst side state.
     - the arcs check of ``signoff run``
   * - D2
     - major
     - A poly bridge given from its right end was drawn from the inner edges of its two ends, so
       the bridge from dplat_1's break pad to the output gate met the pad in a 0.07 um neck, a
       poly.1a error in both kit decks that the generator's own markers do not check.
     - The generator orders a bridge's ends before drawing it and before checking the gates it
       passes.
     - test_bridge_drawn_the_same_from_either_end in tests/test_generator.py and the drc check of
       ``signoff run``
   * - D3
     - major
     - The lost_contact patch looked for the VPWR strip of slot s1 in every cell, so on dplat_1,
       whose s1 is a break, the patched build would stop before the layout gate ran.
     - The patch removes the licon in plat_1 only.
     - the faults check of ``signoff run`` and tests/test_fault_copies.py
   * - D4
     - major
     - Under cut_cross_coupling at ss, X1 reached only 0.727 V through its access nfet, and the
       strike bench stopped with an error because the state was not set. signoff counts an error
       as no catch.
     - A copy whose nodes are not at their stored values when struck counts against the cell in
       every figure (an upset where the strike must hold, a miss where it must upset), and the
       bench prints how many copies did not hold their state.
     - test_fixed_strike_counts in tests/test_strike_search.py,
       test_copy_not_at_its_state_when_struck_is_neither_upset_nor_held in
       tests/test_strike_decks.py, and the faults check of ``signoff run``
   * - D5
     - blocker
     - D wrote X0 and X2 through their access devices, so D from buf_1 or mux2_1 never wrote
       1 over 0.
     - In-cell write drivers, D_B from D and D_BUF from D_N, two fingers each.
     - dplat_driven_writes under ``signoff run``

Probes of the separation check and the pulse margin
===================================================

These cases came up while the separation check, the write-margin search and their planted faults
were built. M1 to M3 were fixed before the views were committed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 35 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - major
     - With two of pgen_1's three chain stages removed (short_chain), PULSE peaks at 0.48 to
       0.60 V into the rated load and never reaches VPWR/2. The pulse bench stopped with an error
       on the missing full pulse, and signoff counts an error as no catch, so a generator that
       gives no pulse failed no spec row by its figure.
     - A pulse that never reaches VPWR/2 has no width, and its margin is 0. Every phase that
       must keep the full pulse is then a miss, and an arc edge that never reaches the level it
       is measured at (50% for delays, 80% for slews) is a miss.
     - test_without_a_full_pulse_every_phase_that_must_keep_it_misses and
       test_a_pulse_under_the_measured_level_has_no_such_edge_and_misses in
       tests/test_pulse_bench.py, and short_chain under ``signoff run``
   * - M2
     - minor
     - The write search runs in libngspice inside the bench, whose BSIM4 parameter check writes
       bsim4v5.out into the working folder. Under signoff that is the project root, so a run
       left an untracked file in the tree.
     - The search works in the bench's own run folder, as the characteriser does.
     - test_end_to_end_at_tt_on_the_schematic in tests/test_pulse_bench.py, which finds the
       write folder, and a clean ``git status`` after ``signoff run`` at 95ea034
   * - M3
     - minor
     - pgen_1's minimum CLK phases were found with four plat_1 as the rated load, while the plan
       rates it for four dplat_1. Run into dplat_1 at ff, the Liberty's minimum high phase at
       1.5 ns CLK slew (0.278 ns, found on plat_1) gave a pulse peaking at 1.725 V, under 0.9 of
       1.95 V, so the bench counted one phase miss.
     - The rated load of the characteriser and of the bench is dplat_1, and the margin is taken
       against plat_1 and dplat_1, the slower write binding.
     - pulse_clock_phases and pulse_margin under ``signoff run``
   * - M4
     - major
     - pgen_1's model delayed CLK with an inertial assignment, so legal low phases under 0.829 ns
       gave no pulse.
     - clock_delayed falls with CLK at once.
     - tests/test_pgen_model.py against ngspice at tt and ss
