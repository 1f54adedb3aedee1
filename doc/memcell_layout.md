# lawn-synapse memcell layout

## 1. Design

The memcell layout is drawn by lawn_synapse/cells/memcell.py from the project's primitives and from design/sizes.json. The devices are placed in groups, and each group is a set of device rows inside one ring of its bulk's taps. Matched devices share a row in a common-centroid or interdigitated pattern with dummies at the row ends. A device longer than 10 um is drawn as units of gates in series, each gate at most 10 um long and on the 5 nm grid. `memcell.drawn_lines()` writes the devices from the same floorplan, with every series gate and every dummy, so that LVS compares like with like. holdcore's T-switch and inner switch are drawn flat in the cell with their own rings, and the 2 pF cap_cmim array lies over the device rows with its bottom plate on VSS. Every net is joined by vertical Metal3 risers to one horizontal Metal4 bus (lawn_synapse/primitives/router.py), and the ports and the hold node are labelled on their buses.

The groups are listed below with their drawn area, ring and wells included, as `memcell.footprint()` measures them on the sizes of this commit. The gate area is W x L of the devices placed in the group.

| group | devices | bulk | gate area (um2) | drawn area (um2) |
|---|---|---|---|---|
| pair | XM1, XM2 in four islands, cross-coupled | VSS | 116 | 446 |
| bias | XT1 and XT2 (ABBA), XB0, XB1 | VSS | 600 | 2,013 |
| bridge | XRA and XRB, XCTL | VSS | 212 | 933 |
| sink | XNA and XNP (ABBA), XNB and XNN | VSS | 516 | 1,876 |
| write_n | XWE1 and XWC, XWE2 and XWS, XFL1 and XFL2, XCL, XINN | VSS | 26 | 303 |
| load | XD1 and XPA (ABBA), XD2 and XPP (ABBA), XPN and XPB | VDD | 397 | 1,488 |
| drive | XLC and XLD (ABBA) | VDD | 256 | 949 |
| shift | XLS in its own well | VG | 160 | 534 |
| write_p | XB2 and XFT, XF1 and XF2, XW1 and XW2, XWD and XWU, XWT, XINP | VDD | 44 | 445 |
| clamp | XCH in its own well | Z | 8 | 53 |
| switches | holdcore's S1, S3, S4 and S2 | VSS, VDD | | 168 |
| total | | | 2,336 | 9,207 |

The sum of the groups is the least area of the cell before packing and wiring, and `python -m lawn_synapse.sizing` prints it against the area row. The drawn cell spans about 14,060 um2 on these sizes (its extent with wells and implants, as the generator measures it). On the earlier sizes (input pair 36 um by 3 um, bridge devices 2 um by 40 um) the groups drew 9,471 um2 and signoff measured the cell at 15,018 um2, 3.75 times the 4000 um2 of the area row. The long devices cost most: a row adds about 1.3 um of gate bar and dummy rail to its height whatever its W, and each ring adds 1.6 um to each side of its group, so a device of W 2 um to 4 um by L 30 um to 80 um draws three to four times its gate area. The cell cannot fit its area row with these sizes, and the sizing must shrink the long devices before the layout is drawn again.

## 2. Checks

The drawn cell was run through `signoff run signoff/memcell.toml` once, outside CI and on the earlier sizes, with the cell's layout and `parasitics = "rc"` in a working copy of that file (signoff 1.6c, 2026-12-23, four cores). In that run netlists/memcell.spice held the devices of `memcell.drawn_lines()`. It was clean in DRC and LVS (189 devices and 7 ports match) and its extraction carried 1,152 fF and 1,319 resistors of wiring. `make check-layout` is clean on it, and CI builds it and runs that check on every commit. signoff/memcell.toml still holds the specification to the schematic, because the cell does not fit and its extracted benches overrun the CI budget (section 3).

The rows of that run are listed below. A row marked as aborted had runs that ngspice stopped with a time step too small at the bias node (IBIAS, the node ib of the benches) on the extracted netlist.

| row | limit | extracted, worst | corner | state |
|---|---|---|---|---|
| gmax_gmin | at least 4 | 15.2 | ss_hot | met at four corners, aborted at fs_cold |
| gmin | at least 0.01 uS | 0.125 uS | sf_hot | met at four corners, aborted at fs_cold |
| zero_cross | below 2 % | 0.103 % | fs_cold | met |
| retention | at most 2 % | 1.32 % | fs_cold | met |
| mismatch | sigma at most 2 % | 1.63 % | ss_hot | met (1.33 % tt, 1.08 % ff_cold) |
| supply | at most 50 uA | 16.1 uA | ff_cold | met at four corners, aborted at fs_cold |
| area | at most 4000 um2 | 15,018 um2 | | not met |
| lobe_fall | at least 1.1 | 1.43 | sf_hot | met |
| steps_inc, steps_dec | at least 16 | | | aborted at three corners of five |
| array_wrong, array_disturb | 0 cells, at most 2 % | 0 cells, 0.0097 % | tt | aborted at ff_cold and fs_cold |
| s_rise_dump (stretch) | at most 0.4 % | 0.109 % | sf_hot | met |
| write_direction (stretch) | 0 trains | | | 6 of 120 runs aborted |

The same devices fail as a schematic too. With the series gates and dummies in netlists/memcell.spice, a schematic run of every row lost its time step at the bias node in the pulse bench at tt, and the pulse runs at ff_cold and fs_cold and the array run at fs_cold ended within seconds. With the dummies removed, the pulse bench at tt ran to its end (steps_dec 77 pulses, `signoff sim signoff/memcell.toml pulse --corner tt --schematic`). netlists/memcell.spice therefore still holds one instance for each device, and the drawn devices stand apart from it until the bias node converges with its dummies.

## 3. Run time

The whole extracted run took 52 min 46 s of wall time on four cores, 209 min of CPU time, against the 30 min on two cores that the budget gives a full memcell run. The same benches on the schematic took 249 s on two cores in CI. The time of one run on the extracted cell is listed below against the schematic.

| bench | extracted, one run | schematic, one run |
|---|---|---|
| window | 25 s to 85 s | about 12 s (fs_cold) |
| hyst | 3.1 min to 7.5 min | |
| retention | 2.6 min to 3.0 min | |
| mc_pair | about 12 s a sample | |
| write_mc | 15 s to 60 s a sample | |

The schematic column holds only the run that was timed on its own. The cost per time point of the extracted cell is not yet derived, because the benches other than pulse do not print their count of time points.
