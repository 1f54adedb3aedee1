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
     - Not covered yet. The window bench and row supply come with the memcell schematic (issue 3).
   * - DR-2
     - On a fresh clone build/osdi is empty, so every row whose deck loads the model fails, and ``make`` followed by ``make test`` ran the memcell sign-off twice.
     - high
     - One pipeline. ``make`` and ``make test`` build what they need and run each signoff configuration once. A configuration's verdict is kept under build/verdict only when it is PASS or OPEN.
     - Makefile targets ``all``, ``test`` and ``signoff`` and the CI log. The osdi step comes with the Verilog-A model (order of work, step 4).
   * - DR-3
     - A 20 mV offset gives a zero-crossing share of 2.4 to 2.7 %, because at 1 kHz the zero crossings fall at the state extremes and the share is about 1.3 x Vos / 1 V.
     - high
     - A budget of 10 mV total systematic offset at every corner. Sizing prints the predicted share with G(extreme)/G(mid) and compression, the transconductor is linear to 1 V at ss_hot, and the hyst bench starts from a set state.
     - Not covered yet. The sizing test against a hand calculation and the hyst bench come with issue 3.
   * - DR-4
     - The pair mismatch budget added to 2.2 to 2.4 %. A true 1.98 % fails on 43 % of 40-sample seed sets, because a 40-sample sigma spreads by about 11 %.
     - high
     - The pair is designed for 1.6 %, with per-cell sigma(Vos) of at most 4.5 mV and current-path matching of at most 0.6 %, from the kit's mismatch coefficients.
     - Not covered yet. The sizing test and mc_pair at tt, ss_hot and ff_cold come with issue 3.
   * - DR-5
     - Nothing fixed the sign of G. Swapped O+ and O- give -G and every ratio row still passes.
     - high
     - G is the current the P source delivers into the cell over V(P) - V(N), the binding row gmin requires at least 0.01 uS, and the pulse bench fails its measure if the first train moves G the wrong way.
     - Row gmin is in the locked limits file. The window and pulse benches come with issue 3.
   * - DR-6
     - An off hv PMOS in the hold switch, gate and well at 3.6 V, leaks 7.1 pA into a 0.3 V state at ff and 85 C, over the whole 4 pA budget.
     - high
     - The inner hold switch is NMOS-only within its pass range, and the middle node of the T-switch follows the state in hold. The state window stays inside what switch and follower can pass.
     - holdcore is built this way (netlists/holdcore.spice, device XS2) and is clean in DRC and LVS in ``signoff run signoff/memcell.toml``. The leakage study over the whole window at 85 C comes with issue 3.
   * - DR-7
     - The mismatch row ran at the typical corner only.
     - medium
     - The mismatch row names tt, ss_hot and ff_cold.
     - The locked limits file, row mismatch.
   * - DR-8
     - The shorted-plate faults could not be caught. With the short in both views LVS passes, and with the hold node pinned the drift is 0/0, which voids the run.
     - high
     - Two patches, one shorting the plates in schematic and layout for retention and one in the layout only for LVS. The retention post script prints 100 % where the same run's Gmax/Gmin is below 4. Benches read G from terminal currents, and inner nets that a bench sets are labelled in the top cell.
     - Not covered yet. The retention post script comes with issue 3, and the fault patches with the memcell layout (order of work, step 3).
   * - DR-9
     - A W-only change of one pair device shifts both cells of the pair alike and cancels in dG, so a mis-sized device could not fail mismatch.
     - medium
     - The patch halves both W and L of one input device, a quarter of the area at the same W/L, and sizing prints the predicted sigma with the patch.
     - Not covered yet. The sizing test comes with issue 3 and the fault with the memcell layout (order of work, step 3).
   * - DR-10
     - Writing one cell of a column leaves the other cell with S high and 0 V, integrating its offset, so half-selected cells drift by 2 to 6 %.
     - high
     - A whole column is written at once, each row driven with its own cell's polarity. Disturb is measured on the unselected column with S low.
     - Not covered yet. The array bench comes with issue 3.
   * - DR-11
     - A full memcell run took about 68 minutes on 2 cores at 2.5 ms a time point with 1 us hold steps.
     - medium
     - Budgets in time points for each bench, hold steps of at least 10 us with breakpoints at the S edges, and the extracted cell's cost per time point recorded when its layout first exists.
     - Not covered yet. The benches come with issue 3 and the cost per time point with the memcell layout.
   * - DR-12
     - A rhigh X resistor for unity Z gain needs 125 to 250 Mohm, 92k to 184k squares, 11 to 23 times the cell.
     - medium
     - The option is removed. A dividing Z mirror with about 2 uA in the X branch at 1 V and two divider stages is used.
     - Not covered yet. lawn_synapse/sizing.py prints the Z path from issue 3.
   * - DR-13
     - spec/values.csv is rewritten by every ``signoff sim``, so the datasheet could show a schematic run.
     - low
     - The datasheet is made from the full run's report.json and names that run.
     - Not covered yet. The datasheet generator and its test come with the datasheet (order of work, step 4).
