=====================================
lawn-synapse design review findings
=====================================

1. Findings
===========

The design review of the architecture found the thirteen cases below before any design work. Each fix is part of the architecture, and no limit was eased for any of them. The table gives the failing case, its severity, the fix, and the test or run that covers it. A finding whose test or run does not exist yet names the step of the order of work, or the issue, that will add it.

Severity is high where the case lets a binding row pass or fail for the wrong reason or stops sign-off, medium where it wastes a budget or hides a weaker design, and low where it misleads a reader.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The supply current was measured only in mid-window, while a control PMOS whose gate falls to a 0.4 V Z floor alone draws 45.7 uA at tt and 83.9 uA at ff_cold.
     - high
     - The supply row is measured by the window bench at each window end, with 0 V and 1 V of each polarity across the cell, counting VDD, VCM and bias sources. The circuit clamps the state range.
     - The window bench (benches/window.sp) prints idd_ua at each end with 0 V and 1 V of each polarity, counting VDD, VCM and IBIAS, whose bench source draws from VDD. The Z clamps XCL and XCH hold the state inside about 1.0 V to 2.1 V. ``python -m lawn_synapse.sizing`` prints 13 to 18 uA at the high end, and the schematic run gives at most 16.3 uA (fs_cold), in doc/schematic_results.md.
   * - DR-2
     - On a fresh clone build/osdi is empty, so every row whose deck loads the model fails, and ``make`` followed by ``make test`` ran the memcell sign-off twice.
     - high
     - One pipeline. ``make`` and ``make test`` build what they need and run each signoff configuration once. A configuration's verdict is kept under build/verdict only when it is PASS or OPEN.
     - Makefile targets ``all``, ``test`` and ``signoff`` and the CI log. The osdi step comes with the Verilog-A model (order of work, step 4).
   * - DR-3
     - A 20 mV offset gives a zero-crossing share of 2.4 to 2.7 %, because at 1 kHz the zero crossings fall at the state extremes and the share is about 1.3 x Vos / 1 V.
     - high
     - A budget of 10 mV total systematic offset at every corner. Sizing prints the predicted share with G(extreme)/G(mid) and compression, the transconductor is linear to 1 V at ss_hot, and the hyst bench starts from a set state.
     - sizing prints the zero-crossing share at 10 mV with G(extreme)/G(mid) and the compression of the peak current at 1 V; tests/test_sizing.py checks the figures it is built from. The hyst bench starts every frequency from the nominal mid-window state (design/bench_params.spice). Open: the transconductor is not linear to 1 V. Its peak current at 1 V is 0.37 to 0.56 of the linear value by hand, so 10 mV of offset would give 3.1 to 5.1 %. The schematic figure is at most 0.11 % because the systematic offset is near zero by symmetry, not because the budget holds.
   * - DR-4
     - The pair mismatch budget added to 2.2 to 2.4 %. A true 1.98 % fails on 43 % of 40-sample seed sets, because a 40-sample sigma spreads by about 11 %.
     - high
     - The pair is designed for 1.6 %, with per-cell sigma(Vos) of at most 4.5 mV and current-path matching of at most 0.6 %, from the kit's mismatch coefficients.
     - sizing prints the pair sigma from the kit's coefficients (0.80 to 1.44 % by hand on the revised sizes), and benches/mc_pair.sp runs 40 samples at tt, ss_hot and ff_cold. The first sizing gave 2.37 % at ss_hot on the schematic; a first revision widened the input pair, the output mirrors and the gate-drive chain (1.61, 1.93 and 1.38 %), and a second one shortened the degeneration bridge and shrank the input pair, which gives 1.21, 1.40 and 1.06 % with 2,336 um2 of gate area (doc/schematic_results.md). sizing now prints the sigma of dG by device group; at ss_hot the loads and output mirrors give 0.85 % and the tails 0.59 % by hand.
   * - DR-5
     - Nothing fixed the sign of G. Swapped O+ and O- give -G and every ratio row still passes.
     - high
     - G is the current the P source delivers into the cell over V(P) - V(N), the binding row gmin requires at least 0.01 uS, and the pulse bench fails its measure if the first train moves G the wrong way.
     - Row gmin (window bench) reads G from the P source's current. benches/pulse_post.py fails its measure when a train moves G the wrong way over its first five pulses. tests/test_benches.py runs the benches on an ideal cell and on the same cell with its sense swapped, which the pulse and write_mc benches refuse.
   * - DR-6
     - An off hv PMOS in the hold switch, gate and well at 3.6 V, leaks 7.1 pA into a 0.3 V state at ff and 85 C, over the whole 4 pA budget.
     - high
     - The inner hold switch is NMOS-only within its pass range, and the middle node of the T-switch follows the state in hold. The state window stays inside what switch and follower can pass.
     - holdcore is built this way (netlists/holdcore.spice, device XS2) and is clean in DRC and LVS in ``signoff run signoff/memcell.toml``. doc/holdcore_leakage.md: on the extracted holdcore at 85 C the NMOS-only switch leaks at most 0.07 pA at every corner from 0.2 V to 2.4 V, while a PMOS switch of the same size leaks 4.1 pA at ff. The high Z clamp was moved down so that the state's high end stays inside what the inner switch passes by hand.
   * - DR-7
     - The mismatch row ran at the typical corner only.
     - medium
     - The mismatch row names tt, ss_hot and ff_cold.
     - The locked limits file, row mismatch.
   * - DR-8
     - The shorted-plate faults could not be caught. With the short in both views LVS passes, and with the hold node pinned the drift is 0/0, which voids the run.
     - high
     - Two patches, one shorting the plates in schematic and layout for retention and one in the layout only for LVS. The retention post script prints 100 % where the same run's Gmax/Gmin is below 4. Benches read G from terminal currents, and inner nets that a bench sets are labelled in the top cell.
     - benches/retention_post.py prints 100 % with the window ratio beside it where Gmax/Gmin is below 4; tests/test_post.py covers the collapsed and the pinned window. The hold node is the net ``hold`` of memcell, which the benches set with .ic. The fault shorted_cap_plate_retention of signoff/memcell.toml gives 100 % at every corner on the schematic, and shorted_cap_plate_lvs fails LVS of holdcore (section 5).
   * - DR-9
     - A W-only change of one pair device shifts both cells of the pair alike and cancels in dG, so a mis-sized device could not fail mismatch.
     - medium
     - The patch divides both W and L of one device, which keeps its W/L, and sizing prints the predicted sigma with the patch.
     - In this transconductor the input pair adds little to dG, and one input device at W/2 and L/2 gives only 0.97 to 1.51 % by hand on the revised sizes. The fault missized_pair_device therefore shrinks XNA, the device whose mismatch weighs most in dG in the sizing's breakdown, to W/5 and L/5 at the same W/L. sizing prints 2.02, 2.48 and 1.71 % for it at tt, ss_hot and ff_cold, and the fault run gives 2.45, 2.78 and 2.20 % (section 5).
   * - DR-10
     - Writing one cell of a column leaves the other cell with S high and 0 V, integrating its offset, so half-selected cells drift by 2 to 6 %.
     - high
     - A whole column is written at once, each row driven with its own cell's polarity. Disturb is measured on the unselected column with S low.
     - benches/array.sp writes a whole column at once, each row with its own cell's polarity, and reports disturb on the unselected column with S low. The schematic figure is at most 0.003 % (ff_cold) and no cell is wrong at any corner.
   * - DR-11
     - A full memcell run took about 68 minutes on 2 cores at 2.5 ms a time point with 1 us hold steps.
     - medium
     - Budgets in time points for each bench, hold steps of at least 10 us with breakpoints at the S edges, and the extracted cell's cost per time point recorded when its layout first exists.
     - Each bench has a budget in time points: the pulse bench takes 34,900 to 37,900 for 400 pulses and the programming of the high end before the decremental train (it prints its count; schematic run of ``bash .ci/run`` on 2026-12-23), and the retention bench holds with 10 us steps (about 4,000 points for 3 states and 3 cells). In that run the memcell spec check on the schematic took 249 s, and the whole of ``bash .ci/run`` on a clean clone 321 s with two cores. The cost per time point of the extracted cell comes with the memcell layout.
   * - DR-12
     - A rhigh X resistor for unity Z gain needs 125 to 250 Mohm, 92k to 184k squares, 11 to 23 times the cell.
     - medium
     - The option is removed. A dividing Z mirror with about 2 uA in the X branch at 1 V and two divider stages is used.
     - lawn_synapse/sizing.py prints the squares of rhigh that the same time constant would need (184,000) beside the write path that is used, a separate low-gm stage with a 2 nA tail.
   * - DR-13
     - spec/values.csv is rewritten by every ``signoff sim``, so the datasheet could show a schematic run.
     - low
     - The datasheet is made from the full run's report.json and names that run.
     - Not covered yet. The datasheet generator and its test come with the datasheet (order of work, step 4).

2. Second review of the plan
============================

A second review read the plan and the specification and raised the three cases below. Each was run on the memcell schematic at one corner or more, as the table states.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - state
     - covered by
   * - SR-1
     - Raising S dumps the charge of a floating Z node into the state. At the high end a read at +0.5 V lets Z run to the far clamp, and the step at the next write can exceed a pulse step.
     - Fixed. In hold, holdcore's S4 ties Z to the follower F. The pulse bench lowers S after every pulse and reads at +0.5 V with S low.
     - Stretch row s_rise_dump (benches/sedge.sp): after 1 ms of hold at each end, raising S for 1 us with 0 V across moves G by at most 0.08 % of the window on the schematic, against 0.23 % at the high end and 0.63 % at the low end at ff_cold with the two S4 devices deleted from a copy of the run's netlist. The row is stretch until the memcell layout exists, since a binding row fails without one. Open: with S high for 10 us and 0 V across, the Z clamp at a window end moves the state by about 1 mV per us, since the clamp carries the write current at that voltage.
   * - SR-2
     - Mismatch in the nanoampere write path can make a pulse train move G the wrong way, and the mismatch bench does not write.
     - Covered by a bench and budgeted by hand.
     - Stretch row write_direction (benches/write_mc.sp): five -0.5 V pulses and five +0.5 V pulses from mid-window for each of 40 mismatch samples at tt, ss_hot and ff_cold. No train moved G the wrong way. sizing prints the write stage's input-referred offset (8.6 to 8.8 mV sigma, mostly the mirrors into Z) and the sigma of the state step (16.8 % incremental and 15.0 % decremental at tt). The write_mc samples at tt give 23.0 % and 15.9 % (doc/schematic_results.md, section 2), 1.37 and 1.06 times the hand figures. Stretch row steps_mc counts the pulses from 10 to 90 % of the window for 20 samples at tt; each must be at least 16.
   * - SR-3
     - VCM is both mid-rail and 1.65 V, which differ at four corners.
     - Fixed. VCM is a fixed 1.65 V at every corner, as the README states; every bench drives it so, and the state clamps are referred to it.
     - The parameter vcm of every deck in benches/, and lawn_synapse/sizing.py (VCM).

3. Review of steps 3 to 6 of the order of work
==============================================

A review of the work items for steps 3 to 6 raised the five cases below before they were filed. Each names the test or run that covers it, or the work item that will add one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - state
     - covered by
   * - PR-1
     - In a 1:1 mirror the fingers of both devices share one gate net, so a test that finds fingers by their gate net passes a copy with two fingers swapped.
     - Fixed. The geometry test finds each finger by the net of the source/drain strap beside it, named by the cell's labels, and a gate whose poly is on the bulk net is a dummy.
     - tests/test_matching.py, test_swapped_fingers_on_one_gate_net_are_found: a row drawn as DBDABDAD in place of DADBBDAD, with every active gate on IN, is read back in its drawn order and refused. The fault mirror_fingers_swapped in signoff/primitives.toml swaps the first A and B fingers of both test mirrors' mirror rows, and ``make check-geometry`` turns from pass to fail on it.
   * - PR-2
     - Area and mismatch pull against each other once the memcell is drawn.
     - Mismatch is fixed on the schematic, and area is open. Shortening the degeneration bridge to 2 um by 25 um (G rises about 1.5 times) and the input pair to 26.4 um by 2.2 um brings mc_pair to 1.21, 1.40 and 1.06 % at tt, ss_hot and ff_cold with 2,336 um2 of gate area, and every schematic row stays met (doc/schematic_results.md). Moving area between groups at the same G was tried twice and missed at ss_hot or broke retention. The memcell is drawn from the primitives and was clean in DRC and LVS in one run outside CI on the earlier sizes, at 15,018 um2 against 4000 um2, with mismatch 1.33, 1.63 and 1.08 % on that extracted cell. Its groups alone draw 9,207 um2 on the revised sizes, because a row adds about 1.3 um of gate bar and dummy rail to its height and the long devices are narrow.
     - ``memcell.footprint()`` measures each group as drawn, and doc/memcell_layout.md gives the groups, the extracted run and its figures. tests/test_memcell_layout.py checks one group's footprint against a hand calculation. The area row stays open until the sizing shrinks the long devices.
   * - PR-3
     - New own rows could not stand open while unmet.
     - Fixed in the locked pending list.
     - ``signoff lock`` in every sign-off run.
   * - PR-4
     - zero_cross_mc through the hyst bench would break the CI budget.
     - Fixed. zero_cross_mc has its own bench, benches/zc_mc.sp, at 1 kHz only, from the mid-window state, for two periods.
     - One run takes 2,008 time points and about 1.5 s on the schematic, so the 120 runs of the row cost about 4 CPU-min (``signoff sim`` of zc_mc at tt). tests/test_post.py checks that its post script gives the hyst figure.
   * - PR-5
     - A truncated pulse train lets a wrong cell pass write_symmetry.
     - Fixed. The pulse bench programs the high end before the decremental train, benches/pulse_post.py refuses a train that starts inside the 10 to 90 % band, and it prints write_symmetry only when both trains crossed the whole band.
     - tests/test_post.py covers a train starting inside the band in both directions, and test_write_symmetry_refuses_a_train_that_stops_short works the case of a cell stepping 0.32 % up and 0.50 % down over 200 pulses.

4. Layout checks of the primitives
==================================

The matching geometry and the guard rings and dummies are checked on the GDS by two commands, ``make check-geometry`` (tests/test_matching.py, reading lawn_synapse/matching.py) and ``make check-layout`` (lawn_synapse/check_layout.py). Each is proven able to fail by a fault of signoff/primitives.toml. The cases and the tests that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - pair centroids apart by more than one grid step
     - test_pair_centroids_coincide on pt_pair; test_centroids_one_grid_step_apart_pass_and_two_fail (5 nm passes, 10 nm fails in x and y, either device first); fault pair_finger_moved (ABBA drawn as AABB)
   * - geometry against a hand value
     - test_moved_pair_finger_shifts_the_centroids_by_hand_value: DAABBD with L of 1 um puts the centroids two gate pitches apart, 2 x (1000 + 220 + 160) = 2760 nm, as read back
   * - mirror finger order
     - test_mirror_finger_order on pt_nmirror and pt_pmirror, both rows of each; test_swapped_fingers_on_one_gate_net_are_found; fault mirror_fingers_swapped
   * - drains without labels, missing and garbled GDS
     - test_unlabelled_drains_name_no_device and test_missing_and_garbled_gds
   * - ring with a gap of one grid step, clean ring, wrong tap type
     - tests/test_check_layout.py; fault removed_guard_ring on pt_ptap_ring and pt_ntap_ring
   * - row missing its left or right dummy, dummy not tied to the bulk, clean row
     - tests/test_check_layout.py; fault missing_dummy (pt_pair drawn as ABBAD)
   * - check geometry against a hand value
     - tests/test_check_layout.py, a drawn row and lone gate whose reported positions and gate count are worked out from the drawn coordinates
   * - missing, empty and garbled GDS
     - tests/test_check_layout.py: each exits 2, never 0

5. Memcell faults and corner crossings
======================================

The six faults of the specification are [[fault]] entries of signoff/memcell.toml, each a patch under tests/faults whose first lines say that it is a deliberate test bug. The memcell has no layout in that configuration yet, so the faults that aim at specification rows are judged on the rows as held to the schematic (items retention/schematic and mismatch/schematic), and the LVS fault on holdcore, whose layout shares the cap_cmim array generator with the memcell. The table gives each fault's figure on the clean design and with its patch, from the memcell run of ``bash .ci/run`` on a clean clone (signoff 1.6c, 2026-12-23, two cores, 129 s for the faults), beside the hand figure that ``python -m lawn_synapse.sizing`` prints.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 22 22

   * - fault
     - must fail
     - clean
     - with the patch
     - hand figure with the patch
   * - widened_hold_switch (S2 60 times as wide, 30 um)
     - retention/schematic
     - 0.61 to 0.88 %
     - 4.24 % (ss_hot) to 7.48 % (ff_cold)
     - injection alone 2.54 % (fs_cold) to 3.66 % (sf_hot)
   * - missized_pair_device (XNA at W/5 and L/5)
     - mismatch/schematic
     - 1.21, 1.40, 1.06 % at tt, ss_hot, ff_cold
     - 2.45, 2.78, 2.20 %
     - 2.02, 2.48, 1.71 %
   * - shorted_cap_plate_retention (TopVia1 in the layout, 1 ohm in the schematic)
     - retention/schematic
     - 0.61 to 0.88 %
     - 100 % at every corner
     - 100 % by the post script's rule
   * - shorted_cap_plate_lvs (TopVia1 in the layout only)
     - lvs of holdcore
     - 11 devices and 8 ports match
     - ports H and VSS shorted
     -
   * - missing_dummy (row of XB0 drawn as AD)
     - make check-layout
     - 12 cells, 0 misses
     - no dummy at its left end
     -
   * - removed_guard_ring (S2 drawn without its ptap ring)
     - make check-layout
     - 12 cells, 0 misses
     - not inside a closed ptap ring
     -

The two faults that aim at specification rows were also run outside CI on the drawn memcell with RC extraction, in working configurations that held the layout from each fault's build and the retention or mc_pair bench alone. The widened switch drew a layout clean in DRC and LVS, and its retention was 3.60 % (ss_hot) to 7.03 % (ff_cold) against 1.31 to 1.55 % for the clean extracted cell. The widened run used a gmin of 1e-15 S, which the clean run did not. The mis-sized XNA gave 1.85, 2.14 and 1.62 % at tt, ss_hot and ff_cold against 1.12, 1.32 and 0.92 % for the clean extracted cell, so it fails the row at ss_hot only. One of its 40 runs at ff_cold lost its time step, which fails the row as well; every clean run reached its end. The layout-only short, applied the same way, fails LVS of the drawn memcell as well as of holdcore: the hold net meets VSS and the capacitor vanishes.

The cases below were found while the faults and the corner crossings were built. Each names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - state
     - covered by
   * - FC-1
     - The widened switch drifts 1.2 to 2.1 times as far, beyond the clean drift, as its hand figure says. The hand figure counts only the charge that the switch injects as S falls (half the channel charge and the overlap), not the leakage of its 60 times wider junction at 85 C.
     - Open. The fault is caught at every corner with twice the margin.
     - The faults run above; the hand figure in lawn_synapse/analysis.py and tests/test_sizing.py.
   * - FC-2
     - The memcell generator could not route an inner switch wider than a few um. One tall finger made the switch group tall, and the T-switch gates found no Metal3 room for their risers.
     - Fixed. A wide inner switch is folded into fingers of at most 1 um, ended by dummies tied to its ring, and ``memcell.drawn_lines()`` lists the dummies. The cell at W 0.5 um is drawn as before (identical GDS).
     - tests/test_memcell_layout.py: the finger count on the grid and the dummies listed for a folded switch. The widened_hold_switch build draws the 30 um switch, clean in DRC and LVS in one run outside CI.
   * - FC-3
     - The extracted memcell lost its time step at the bias node with 10 ns edges on P and S, and with a bare current source on IBIAS.
     - Partly fixed in the benches: 100 ns edges, and 1 pF on each bias line, after which every crossing ran to its end. The current tolerance of 10 fA is finer than a double resolves across the 1 mohm resistors of the extracted IBIAS net, and the schematic pulse run at ff_cold needs it, so it stays. The extracted retention run at tt and 27 C, no case of the study, still stops at its first time point.
     - doc/corner_crossings.md, section 3.
   * - FC-4
     - At ff with 85 C and 3.0 V, a crossing that no corner of the specification holds, the window falls to 5.21.
     - Met, with 30 % margin.
     - doc/corner_crossings.md, section 2.
   * - FC-5
     - The mean state step of a 0.5 V, 10 us pulse is 6.4 mV incremental and 7.8 mV decremental at tt against 9.8 mV by hand, and the two differ by 22 %.
     - Open. The hand step takes the whole write current for the whole pulse. The difference of the two directions is the write asymmetry that section 6 records.
     - doc/schematic_results.md, section 2.
   * - FC-6
     - The schematic still loses its time step at the bias node in some runs: the pulse run of mismatch sample 21 at tt stops at 11.6 ms, and the pulse run at tt with XWU at W 1.22 um in place of 1 um stops at 5.0 ms. Both stop at a pulse edge.
     - Open. steps_mc runs samples 1 to 20, which all run through. A gmin of 1e-15 S lets sample 21 run, but it stops an extracted retention run, so the default stays. The run with XWU at 1.22 um reached its end with any one of gmin 1e-15 S (35,728 time points), trtol 1, chgtol 1e-16 or a 0.5 us step limit (52,820 to 59,731 time points, over the pulse bench's 40,000), each tried alone on a copy of its deck.
     - doc/corner_crossings.md, section 3, and section 6 below.

6. Linear read and symmetric write
==================================

The project's rows read_linearity, write_symmetry and zero_cross_mc are in signoff/memcell.toml, with their benches (benches/read_lin.sp, the pulse bench's write_symmetry figure, benches/zc_mc.sp). read_linearity and write_symmetry are open in signoff/pending, because the circuit as built misses them. The schematic figures at their worst corner are listed below, from ``signoff sim`` runs of the benches named on this configuration.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - row
     - limit
     - schematic, worst
     - state
   * - read_linearity
     - at most 5 %
     - 457 % at sf_hot, at the low end (296 to 457 % over the five corners)
     - open; out of reach in this transconductor (attempts below)
   * - write_symmetry
     - at most 1.25
     - 1.49 at ff_cold
     - open
   * - zero_cross_mc
     - at most 2 % for every sample
     - 1.60 % at ff_cold, sample 3 (120 samples from 0.079 %)
     - met on the schematic; open until the extracted cell runs it

On the drawn, RC-extracted cell, one probe run at tt without mismatch gave a zero-crossing share of 0.147 % from the zc_mc bench, and the read_lin run lost its time step at the bias node at 2.0 ms (FC-6), so the extracted read error is not known.

The hand analysis prints the read error of the transconductor as built, and the most current that its tails can steer against G(high) x 1 V. At tt it gives 203, 34 and 48 % at the low end, mid-window and high end, against 359, 38 and 44 % from the read_lin bench, and the tails carry 0.52 of G(high) x 1 V.

Four attempts within the transconductor as built were run with the read_lin and window benches at tt on the schematic. Each changed only design/sizes.json in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - attempt
     - read error, low / mid / high
     - Gmax/Gmin
     - outcome
   * - as built
     - 359 / 38 / 44 %
     - 18.5
     -
   * - tails three times as wide (I0 4.4 uA)
     - 957 / 67 / 42 %
     - 19.4
     - worse. At -1 V, P sits at 0.65 V, and the wider tails let the pair's common mode pull 8 uA.
   * - shifter XLS at W/4 and bridge L 60 um, so the bridge runs in stronger inversion
     - 91 / 21 / 24 %
     - 4.43
     - best read error, but the window is at its limit at tt. In strong inversion G no longer follows the state exponentially.
   * - the same with tails twice as wide
     - 209 / 34 / 35 %
     - 4.62
     - worse at the low end
   * - shifter at W/8, bridge L 100 um, tails twice as wide
     - 176 / 74 / 71 %
     - 2.62
     - the window fails

A MOS bridge gives a window of four or more only when its gate drive swings from weak into moderate inversion, and in weak inversion its current saturates once the voltage across it passes a few UT. The input pair also runs out of headroom at P = 0.65 V. read_linearity is therefore out of reach by resizing, and the best figure, 91 % at tt, came with a window that misses at other corners.

Two attempts on write_symmetry were run with the pulse bench at tt on the schematic, each in a copy of the project. A half-size dummy switch on the hold node, driven by SB, with S2 widened to 0.6 um to keep the halves, left the figure at 1.43 (116 pulses up, 81 down), so the charge that S2 moves is not the cause. XWU widened from 1 um to 1.22 um, to match the gain of the incremental path to the decremental one, lost its time step at the bias node at 5.0 ms (FC-6), so it gave no figure.

doc/memcell_revision.md proposes a revised cell, a resistor into a current conveyor held at VCM with a state-set current-steering gain. One reviewer who had no part in it was given only the specification and that plan. The reviewer's findings, each shown with a failing case, are listed below. None is fixed yet, because the revised cell is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - id
     - failing case
     - fix to carry into the plan
   * - RV-1
     - Steering pairs of W/L 10/1 um run in moderate inversion at 1.35 to 2.25 uA, so k moves from 0.128 to 0.169 over +-1 V at the low end: 16 % read error at tt, 22 % at ff_cold.
     - Cross-couple the cancelling pair so that the tail dependence of k becomes a gain term, or size the eight steering devices to 200/2 um (about 3,200 um2).
   * - RV-2
     - The 1.5 uA pedestal IB is sourced into and sunk from P by mirrors that leave 11.9 nA at 0 V (ss_hot, L 10 um), against 15 nA of signal at 0.1 V at the low end: 82 % read error.
     - Remove the pedestal by steering the class-AB halves directly, or bias the mirror diodes at the output's drain voltage and servo the residue under 0.6 nA.
   * - RV-3
     - With the steering devices of RV-1 the offset referred to the input is 20.7 mV at tt (2.7 % zero-crossing share at one sigma, mc_pair 5.9 %), because a steering pair's offset moves the split of IB.
     - Remove the pedestal, and budget every offset term to 7 mV sigma in all.
   * - RV-4
     - Simple mirrors with L 1 um add 0.165 uS at P at ss_hot, so Gmax/Gmin is 3.3. A fixed gate difference loses window at 85 C as nUT rises (3.9).
     - Output conductance at P under 0.02 uS at ss_hot (L of 5 um or more), and a level shift that tracks nUT.
   * - RV-5
     - At ff, 3.0 V and 85 C with rhigh at bcs, R falls to 0.655 Mohm and the steering tail goes to -0.03 uA at -1 V: 10 % read error.
     - Derive IB from a matched rhigh reference so that IB x R tracks.
   * - RV-6
     - A signed nA write current through an NMOS divider one way and a PMOS divider the other gives steps of 0.691 and 0.454 nA at tt, a ratio of 1.52.
     - Return both signs through one device type, with a pedestal that a matched path removes, and long devices whose drain voltage matches Z.

The reviewer also found that 735 squares of rhigh at 0.5 um give 1.19 Mohm at tt, not 1.0 Mohm, and counted about 25 uA of supply where the plan gave 12 uA. The reviewer did not check the S-edge charge, the level shift, retention, lobe_fall, area or the array rows, and simulated single devices only.

7. Review of the re-sizing plan
===============================

The first drawn memcell measured 14,056 um2 with devices of L 25 to 80 um, outside the hv model card's range. The cell was re-sized within that range at uA current density (lawn_synapse/sizing.py, which derives the tails, the XB1 branch, the write tail and the bridge width from current and G(mid) targets) and drawn in a compact floorplan (doc/memcell_layout.md). The review of that plan found the five cases below. Each row names what was run for it in this revision. The pulse and write_mc runs are ``signoff sim`` runs of this configuration on the schematic, which since this revision holds every series gate and every drawn dummy.

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 42

   * - id
     - failing case
     - fix
     - covered by, and the state
   * - RR-1
     - With the study's sizes the pulse bench stopped at node ib on an S falling edge at fs_cold (10.1 ms), and in 3 of 20 fs_cold and 4 of 20 ff_cold samples.
     - Pulse and write_mc at all five corners and in every sample, with the drawn dummies, before drawing. The node is to be stiffened in the cell, never by a looser tolerance.
     - Open. write_mc ran 40 samples at each of the five corners (200 runs) and none stopped. The pulse bench stopped at ib in every form that was run, always within 130 ns of an S edge, rising or falling: with stacks and dummies of full length, 1 of 20 fs_cold samples and 4 of 20 ff_cold samples (the nominal runs went through); with the 0.45 um dummies of the drawn cell, 7 of 42 runs at fs_cold and ff_cold, the nominal fs_cold run among them (6.60 ms). A MOS capacitor of 21.6 um by 10 um on IBIAS (XCB, about 1 pF) left 9 of 42 runs stopped, the nominal ff_cold run among them (6.00 ms), so it was taken out again. The stopped ff_cold run went through to 6.03 ms with any one of these changes: 1 pF more on the bench's bias line, XCB removed, the 0.45 um dummy at IBIAS removed, or the tails drawn as single 20 um devices. The stop moves with any small change of the netlist, so it is numerical at that node rather than an S-edge coupling large enough to stiffen against, and its cause is not found. In the full schematic run of this revision the nominal fs_cold pulse run stopped at 6.60 ms, so steps_inc and steps_dec have no figure at fs_cold and stand in signoff/pending, and 1 of 120 write_mc runs and 2 of 20 steps_mc runs stopped in the same way. That run also showed a second numerical failure: the operating point of 15 of the 40 ff_cold mc_pair samples did not converge with ngspice's default sparse solver, and its transient fallback dropped the .ic of the hold node, so those samples read G near 0 and the mismatch row read 490 %. The Monte Carlo benches (mc_pair, zc_mc, write_mc) now solve with KLU, and mc_pair then gave 1.05 % at ff_cold with every sample near 12 uS. KLU did not serve the pulse bench, whose runs took over 20 CPU-min each with it against about 3 with the sparse solver, and no pulse run with KLU reached its end.
   * - RR-2
     - One input device at W/2 and L/2 gives only 1.21 % at tt and 1.34 % at ss_hot, because the input device carries 0.24 % of sigma.
     - The patch scales the device with the largest share, the sink-mirror diode XNA, at W/5 and L/5.
     - Fixed. ``python -m lawn_synapse.sizing`` names XNA (with XNP) as the largest share, 0.36 % at tt and 0.42 % at ss_hot, and predicts 2.79, 3.31 and 2.43 % at tt, ss_hot and ff_cold with the patch. The fault missized_pair_device patches XNA to 0.58 um by 4 um in the sizes and the floorplan. tests/test_sizing.py checks the largest share and the sizes in the patch. In the clean-clone CI run of commit 81d65fd the fault gave 1.87 to 2.47 % (2.47 % at ss_hot) against 1.05 to 1.29 % clean, so spec:mismatch/schematic failed at two of its three corners and the fault was caught.
   * - RR-3
     - About 545 runs. The extracted mc_pair takes 12 s a sample and write_mc 15 to 60 s, so the extracted run would overrun CI about twice.
     - The cost per time point of the re-sized extracted cell is measured, and each row is budgeted in core-seconds, before the extracted cell enters CI.
     - Open until the extracted cell enters the configuration (order of work, step 6). On the schematic the pulse bench takes 31,600 to 36,700 time points at the five corners.
   * - RR-4
     - The first generator draws 1.53 to 1.59 times the sum of its groups, so 3,400 um2 of groups would draw about 5,200 um2.
     - The gate is the footprint times the packing ratio that the compact generator measures on its own first drawing, at most 4000 um2.
     - Fixed. The groups sum to 3,046 um2, short of the 2,500 um2 aim, and the compact generator packs them at 1.109, so sizing prints 3,378 um2. signoff measured 3,377.5 um2, clean in DRC and LVS (``signoff run signoff/memcell.toml --only drc,lvs`` in a working copy with the memcell layout). tests/test_memcell_layout.py holds the product within 10 % of the drawn extent.
   * - RR-5
     - The run budget said about 450 runs, against 545 as configured.
     - The budget is counted from the rows and faults as configured.
     - The architecture's budget table counts the runs from the configuration. The schematic sign-off of this revision ran in the clean-clone CI run of commit 81d65fd (1,138 s on 8 cores). doc/schematic_results.md was not regenerated from it and still shows the run of the earlier sizes.

The derivation returns the sizes of the re-sizing study (architecture, section 2.1) exactly, so no size moved from that starting point. The study's schematic figures at tt and the hand analysis of this revision are set side by side below, with the window and pulse benches of this revision on the schematic at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand, tt
     - bench, tt
     - study, tt
   * - Gmax/Gmin
     - 11.9
     - 14.6
     - 14.75
   * - supply at the high end (uA)
     - 33.3
     - 32.7
     - 33.8
   * - steps_inc / steps_dec (pulses)
     - 108, 0.8 of the state window over one step of 7.87 mV
     - 112 / 72
     - 109 / 72

8. Review of the run-robustness and budget plan
===============================================

The drawn memcell was extracted and run outside CI. Its extracted operating point fell back in most mismatch samples and dropped the hold node's .ic, its pulse runs stopped on S edges, and an extracted time point cost 6.4 to 6.8 times a schematic one. One reviewer read the revised plan and recomputed its budget from the measured costs. The five findings below, and the revised reading of RR-1, are tracked here. Each row names what covers it in this revision and what is still open. The operating-point counts and the start figures behind VR-3 are given in the memcell operating-point report.

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 42

   * - id
     - failing case
     - fix
     - covered by, and the state
   * - VR-1
     - The mis-sized device fault re-runs all 120 mc_pair samples and the widened-switch and shorted-plate faults re-run retention at five corners. At the extracted costs that is 120 x 29 s + 10 x 171 s = 5,190 core-s, 144 % of a 3,600 core-s run, and the budget left it out.
     - The budget table counts the 130 fault runs at their extracted cost.
     - Open until the extracted cell enters CI (order of work, step 8). Without KLU the extracted mc_pair samples now take about 5 s each in a working copy, against 29 s before.
   * - VR-2
     - Without write_mc and steps_mc, 1,566 schematic core-s remain, about 10,000 extracted. Five pulse corners need 181 pulses each at 2.7 s, about 2,400 core-s, and zc_mc 1,500 to 2,900.
     - steps_mc and write_direction leave CI. The cost per time point becomes a target (at most 3.5 times a schematic point), and each row's floor is given before step 8.
     - The two rows run in signoff/memcell_characterise.toml, under ``make characterise``, and no longer in CI. The clean-clone CI run of this revision took 1,214 s on two cores, against 4,107 s at commit cfbb311, with 1,788 spec core-s against 7,359 (memcell operating-point report, section 5). The cost per time point and the row floors are open (step 8).
   * - VR-3
     - ngspice's transient operating point is a note, not an error, and starts with uic, which on the rc netlist does not reach the hold node's other pieces. In hyst and zc_mc S is high from t = 0, so the loop starts near Gmin, inside the window.
     - The transient operating point is switched off, so an operating point that does not converge voids the run. Each bench prints the hold node's error at the first time point and the distance of its first G read from the hand value of its state.
     - Fixed. ``optran 1 1 1 0 10u 0`` in the [spice] init of signoff/memcell_common.toml, which both memcell configurations include, deselects it. Every .ic cell of mc_pair, hyst, zc_mc, write_mc and read_lin takes the operating-point hints of design/nodeset.spice (lawn_synapse/operating.py), chosen by supply. Every such bench prints hold_err_mv and g_start_pct through benches/state_post.py, and the hold_state bench starts each configuration at the five corners with 40 samples for the own row hold_state. In the clean-clone CI run no bench that sets a state needed gmin or source stepping on the schematic. In a working copy with the layout none of their 450 runs did on the extracted netlist either, where before 30 of 30 mc_pair samples had needed gmin stepping and 20 had fallen to the transient operating point. hold_state reads at most 4.27 on the schematic and 3.81 on the extracted cell. tests/test_state_post.py and tests/test_operating.py hold the figures and the hints.
   * - VR-4
     - With H tied to VSS every state reads about 0.045 uS. A failed measure or a non-zero exit of the start check would void the run, and the faults check counts a void run as no catch.
     - The start check prints figures judged by its own row, never a failed measure or a non-zero exit, and the retention post script keeps its 100 % rule first.
     - state_post.py exits 1 only on a missing or garbled input, never on a bad state (tests/test_state_post.py). The retention bench sets no state and has no start check. In the clean-clone CI run the shorted-plate fault failed spec:retention/schematic with 100 % at every corner, and all six faults were caught.
   * - VR-5
     - write_direction was binding in one section and stretch in another, so step 8 would keep 120 write_mc runs in CI, about 25,000 core-s.
     - write_direction and steps_mc are stretch rows in ``make characterise``. In CI the pulse bench's wrong-sense measure holds the write sense at five corners.
     - Fixed in signoff/memcell_characterise.toml. The pulse bench refuses a first train that moves G the wrong way at every corner (tests/test_benches.py, reversed cell). The ``make characterise`` run of this revision, on the schematic, moved no write_mc train the wrong way in 120 samples, and 2 of its 20 steps_mc runs stopped on an S edge (RR-1). Without KLU write_mc takes 346 core-s for 120 runs, against 3,943 before.
   * - RR-1, revised
     - The stop is no coupling into the bias node. ib moves 0.4 mV over the edge in a run that ends, ngspice names ib only because it is the first node of the bench that no source holds, 100 Newton iterations stop at the same instant, and the kit's induced gate noise changed nothing.
     - A stress bench reproduces the stop, its cause is found part by part, and it is removed in the design (order of work, step 7).
     - Open, with the stress bench's populations in section 9. The stop moves with every change of the netlist or the options. In the full schematic run of this revision the sf_hot pulse run stopped at 7.02 ms, where the fs_cold run had stopped at 6.60 ms before. With 2,000 DC iterations (itl1) instead of the default the operating point of the shorted-plate fault's tt retention run converged without gmin stepping, to within 2 mV of the stepped one, and the run then stopped at the first S edge (2.004 ms), so that fault was not caught. The option was not needed once the hints were chosen by supply and was left at its default, so the catch of that fault still rests on a run that the open S-edge defect can stop.

KLU was taken out of the three Monte Carlo decks. With the hints every operating point of those benches converges with the sparse solver, and without KLU an extracted mc_pair sample takes about 5 s against 29 s (memcell operating-point report, sections 3 and 5). No deck uses KLU now.

Two further results of this revision are open. The extracted zc_mc run of the working copy missed zero_cross_mc in one sample, 2.09 % at ff_cold (sample 23), where the schematic holds 1.25 % at most, and this is the first extracted zc_mc run whose start reached the set state. The 0.45 um PMOS end dummies on E1 leak 87.9 pA at ff and 85 C, 5.5 % of the 1.61 nA write current, against at most 1.1 % on TW and Z (hold leakage study, section 5), which is a term of the write asymmetry at hot, fast corners that was not simulated in the cell.

9. S-edge stop on the stress bench
==================================

The pulse bench loses its time step on S edges (RR-1), so a bench was built that drives many S edges in one run. benches/sedge_stress.sp applies 1,000 write pulses of 0.5 V and 10 us at a 20 us period with S high, with the read at +0.5 V and S low in the second half of every period, as the pulse bench does. The trains alternate, 20 incremental pulses first and then 26 decremental and 40 incremental ones in turn, because a decremental pulse moves the state about 1.56 times as far as an incremental one, so the state swings about mid-window. The cell starts from the nominal state by .ic with the operating-point hints. The bench prints edges_completed, the S edges whose ramp has ended by the last time point of the run, the 2,000 driven, and the difference (edges_missed), which its rows hold at 0. The stretch rows edges_completed (five corners) and edges_completed_mc (10 samples at fs_cold and at ff_cold) read it in signoff/memcell_characterise.toml, so one population is 25 runs. A run takes about 3 CPU-min on the schematic at tt (76,500 time points). tests/test_benches.py checks the count on the ideal cell, for a whole run and for runs that end 1 ns before and 1 ns after the end of an edge.

Every population below was run with ``signoff sim signoff/memcell_characterise.toml sedge_stress --schematic`` in a copy of the project that differs from this commit only where the table says. A stopped run is void in signoff, so the edges it passed are read from its log. Every stop fell on an S edge.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - population
     - runs that stopped
     - stops (corner, sample, S edges passed)
   * - the cell of this commit, the project's options (Gear, abstol 1e-14, rshunt 1e15, reltol 1e-3)
     - 7 of 25
     - ff_cold nominal 1,780; ff_cold samples 2 (336), 4 (864), 7 (1,923) and 9 (1,023); fs_cold samples 3 (62) and 4 (1,428). 43,416 edges passed in all, one stop in about 6,200 edges.
   * - break-before-make driver of the T-switch (below)
     - 21 of 25
     - every ff_cold and fs_cold run but ff_cold sample 8 and fs_cold sample 1, and tt nominal (1,514). 21,153 edges passed, one stop in about 1,000.
   * - the cell of this commit, reltol 1e-4
     - 4 of 25
     - ff_cold samples 1 (52), 2 (800), 6 (935) and 7 (84). 43,871 edges passed. A run takes 1.9 times the time points (144,300 at tt).
   * - the cell of this commit, abstol 1e-12
     - 4 of 25
     - ff_cold samples 1 (129) and 2 (992), fs_cold samples 2 (1,914) and 10 (72). 45,107 edges passed.
   * - the cell of this commit, Gear of order 1 (maxord=1)
     - 1 of the first 3
     - tt nominal (1,828); the rest of the population was stopped once a run had stopped.
   * - SB through an ideal 10 Mohm and 10 fF to the T-switch, so that its gates ramp over about 100 ns
     - 1 of the first 4
     - tt nominal (353); the rest of the population was stopped once a run had stopped.
   * - SB of the T-switch from an ideal source complementary to S, the cell's inverter left in place
     - 0 of 25
     - none; all 50,000 edges passed.
   * - the shunt pair held off by ideal ramps from 200 ns before each S rise to 200 ns after each S fall, the series pair on S and the inverter
     - 1 of the first 7
     - fs_cold nominal (1,866); the rest of the population was stopped once a run had stopped.
   * - the series pair closed by ideal ramps 200 ns after each S rise and opened 200 ns before each S fall, the shunt pair on S and the inverter
     - 1 of the first 7
     - fs_cold nominal (1,037); the rest of the population was stopped once a run had stopped.

The pulse bench was run as a population too, the nominal run and 10 samples at each of tt, fs_cold and ff_cold (``signoff sim signoff/memcell.toml pulse --corner CORNER --samples 10 --schematic``), on the cell and options of this commit. No tt run stopped. At fs_cold 3 of 11 stopped (the nominal run and sample 6 at 6.60 ms, sample 7 at 10.71 ms) and at ff_cold 1 of 11 (sample 7 at 10.54 ms). No fix entered the design, so there is no population after one.

The mechanism of RR-1, revised, is refuted. A break-before-make driver (SWB = NAND(S, SHB), SW = NOT SWB, SH = NOR(S, SW), SHB = NOT SH, each stage of the least hv gate length, 12 devices in place of the inverter) never leaves a series and a shunt switch on together, and its population stopped three times as often as the present cell's. Drawn in a working copy, that cell measured 3,410.9 um2 and was clean in DRC and LVS, but the removed-guard-ring fault no longer routed and holdcore no longer built with the widened-hold-switch patch, and at the S rising edge after 1 ms of hold it moved G by 0.287 % of the window (s_rise_dump at ff_cold) against 0.112 % for the present cell. It did not enter the design. A version whose four stages pull up and down through their own limiters from VBP and IBIAS, so that the switch gates ramp over tens of ns, stopped within the first eight S edges in each of six stopped runs that were repeated with it, so it did not reach a population either.

Tighter or looser tolerances, Gear of order 1, and an RC on SB each moved the stops to other runs and other edges, and none of them removed them. A stopped run cuts its step to 2.5e-18 s, and ngspice names ib because it is the first node of the bench that no source holds. In the one stop that was traced step by step (ff_cold sample 1 with reltol 1e-4), S was 30 ns into its rise at 1.17 V, the inverter was pulling SB down from 3.6 V, and Z, M and F, joined through the shunt switches, had fallen 50 mV in the last 12 ns. The part that carries the stop is the SB that the cell makes for its T-switch. With SB from a source of the bench, ramped with S on the same breakpoints, all 25 runs ended, and with the cell's inverter driving only the series PMOS (the shunt pair held off) or only the shunt NMOS pair (the series pair held off), runs still stopped. Every SB made inside the cell that was tried stopped: the inverter, the break-before-make driver, the inverter slowed by an RC, and the current-limited driver. The only cure found so far is an SB driven from outside the cell with S, which needs a complementary write-enable port that the architecture's port list does not hold (architecture, section 1). That is a decision for the architecture, so the cause is found but not removed. RR-1 stays open, and steps_inc and steps_dec keep their rows for the schematic in signoff/pending.

The run figures of this revision are unchanged from section 8, because no change entered the cell or the options. On the extracted cell at tt, in a working copy with the layout and ``parasitics = "rc"`` and the project's options, every row but the pulse rows has a figure (listed below), and the pulse run stopped at 10.56 ms, as before. With reltol 1e-4 that run ended (61,392 time points), but its incremental train from the low end stopped moving G at 1.197 uS after about 20 pulses, 0.28 uS above Gmin and short of the 10 % point at 2.166 uS, so the row had no figure there either. In the run with the project's options the incremental train stalled in the same way, at 1.137 uS, before the run stopped. That stall of the extracted incremental write at the low end is a new finding for the extracted sign-off (order of work, step 8). The incremental train also stalls near the low end at the other four corners, short of the 10 % point, because the extracted coupling from SB to Z takes charge off the hold capacitor at each rise of S.

The figures of the extracted cell at tt are listed below with the worst of the schematic over its corners from the clean-clone CI run of commit 64f22c0.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - row
     - schematic, worst corner
     - extracted, tt
   * - gmax_gmin
     - 11.45 (ss_hot)
     - 14.72
   * - gmin (uS)
     - 0.650 (sf_hot)
     - 0.913
   * - zero_cross (%)
     - 0.108 (ff_cold)
     - 0.091
   * - retention (%)
     - 0.359 (ff_cold)
     - 0.380
   * - mismatch, sigma (%)
     - 1.29
     - 1.25 (tt, 40 samples)
   * - supply (uA)
     - 37.4
     - 32.7
   * - lobe_fall
     - 1.480
     - 1.531
   * - steps_inc, steps_dec
     - no figure at fs_cold (the run stops)
     - no figure (the run stops at 10.56 ms)
   * - array_wrong, array_disturb (%)
     - 0, 0.0133
     - 0, 0.0043
   * - s_rise_dump (%)
     - 0.112 (sf_hot)
     - 0.290
   * - read_linearity (%)
     - 529.9 (sf_hot)
     - 395.8
   * - zero_cross_mc (%)
     - 1.25 (ff_cold, sample 9)
     - 1.41 (tt, sample 23)
   * - hold_state (mV, %)
     - 4.27 (sf_hot, sample 36)
     - 2.34 (tt, sample 38)
