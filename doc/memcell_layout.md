# lawn-synapse memcell layout

## 1. Design

The memcell layout is drawn by lawn_synapse/cells/memcell.py from the project's primitives and from design/sizes.json. The devices are placed in rows, the rows in lines, and the lines of one bulk inside one ring of that bulk's taps. Every NMOS sits in one ptap ring on VSS, and the PMOS on VDD in one ntap ring. XLS (bulk VG) and XCH (bulk Z) keep n-wells of their own, each in its own ntap ring. holdcore's T-switches and inner switch S2 are drawn flat as single fingers in the shared rings, beneath the hold capacitor.

A device longer than 10 um is drawn as equal gates in series, each on the 5 nm grid. Matched devices share rows in common-centroid or cross-coupled patterns: the tails XT1 and XT2, the sinks XNA and XNP and the drive pair XLC and XLD are cross-coupled over two lines, the loads XD1 with XPA and XD2 with XPP are ABBA on one diffusion, XPN and XPB are AB beside BA, and the input pair XM1 and XM2 is four islands in ABBA order. Every row of two or more gates ends in dummies of 0.45 um (Gat.a3), whatever the L of the row. The dummies are tied to the bulk beside the gate bar at the top of the row, so a row of one gate net needs no rail below it. The ties at the outer ends of a line run into the ring on Metal1, and the others reach the bulk's bus through the router. `memcell.drawn_lines()` writes the devices from the same floorplan, with every series gate and every dummy, and netlists/memcell.spice holds them.

The groups are stacked from the bottom: XLS and XCH side by side, then the NMOS ring, then the PMOS ring, 1.3 um apart. A single finger keeps 5 um of space on either side, so that its two strips and its gate find Metal3 tracks of their own. Every net is joined by vertical Metal3 risers to one horizontal Metal4 bus (lawn_synapse/primitives/router.py). The 2 pF cap_cmim array (2 x 2 units of 18.4 um) lies over the rows between Metal5 and TopMetal1 with its bottom plate on VSS. The hold node leaves it through a TopMetal1 tab from the row of units nearest the hold terminals. The ports and the hold node are labelled at the left ends of their buses.

The groups are listed below with their gate area and their drawn area, ring and wells included, as `memcell.footprint()` measures them on the sizes of design/sizes.json.

| group | devices | bulk | lines | gate area (um2) | drawn area (um2) |
|---|---|---|---|---|---|
| nmos | every NMOS of the cell, S1N, S3N, S4N and S2 | VSS | 10 | 565 | 1,438 |
| pmos | every PMOS on VDD, S1P, S3P and S4P | VDD | 7 | 636 | 1,365 |
| shift | XLS | VG | 1 | 76 | 186 |
| clamp | XCH, two fingers of 4 um | Z | 1 | 8 | 57 |
| total | | | | 1,285 | 3,046 |

## 2. Footprint

The drawn cell spans 49.12 um by 68.76 um, 3,377 um2, which is 1.109 times the sum of its groups. This ratio is kept as `memcell.PACKING`, and `python -m lawn_synapse.sizing` prints the sum of the groups, the ratio and their product against the 4000 um2 area row. A test in tests/test_memcell_layout.py builds the cell and holds that product within 10 % of the drawn extent. The sum of the groups is 3,046 um2, above the 2,500 um2 that the plan aimed at, and the product stays under the area row only because this generator packs at 1.109 rather than the 1.53 to 1.59 of the one before it.

Most of the area above the gate area goes to the rows themselves. A row of one gate net adds 0.64 um to its W (0.18 um of end cap below, 0.46 um of gate bar above) and 0.3 um of space to the next line, so a 10 um row of W 1.45 um to 2 um draws 1.5 to 1.7 times its gate area. Each ring adds 0.8 um to each side of its group, and 0.62 um more of NWell for a PMOS group. The line of single fingers in the NMOS ring and the right part of the tier of XLS and XCH are mostly empty.

## 3. Checks

The cell was run through `signoff run signoff/memcell.toml --only drc,lvs -j 2` (signoff 1.6c) in a working copy in which the memcell entry had its layout and `parasitics = "rc"`. DRC was clean and LVS matched for memcell and holdcore, and signoff gave memcell.area_um2 as 3377.5. `make check-layout` and `make check-geometry` pass on the cell. signoff/memcell.toml still holds the specification to the schematic.

The planted faults that touch the layout are listed below, with what each gave in a patched copy of the tree.

| patch | change | result |
|---|---|---|
| tests/faults/memcell_missing_dummy.patch | row b0 drawn as AD | check-layout: "no dummy at its left end" |
| tests/faults/memcell_removed_guard_ring.patch | no ptap ring around the NMOS rows | check-layout: "not inside a closed ptap ring" on 82 gates |
| tests/faults/missized_pair_device.patch | XNA at W/5 and L/5, in a row of its own | builds, DRC clean, LVS matches (3340 um2) |
| tests/faults/widened_hold_switch.patch | S2 30 um wide, 30 fingers | builds, DRC clean, LVS matches (4520 um2) |

### 3.1 Cost of the extracted benches

Every memcell bench with a transient prints the count of its time points. The table below gives, for the nominal run of each bench at tt, the time points and the CPU seconds of one ngspice run on the schematic and on the extracted cell. The run folders came from `signoff sim signoff/memcell.toml BENCH --corner tt --samples 0` (with `--schematic` for the first), one in this tree and one in a working copy with the memcell's layout and `parasitics = "rc"`, and each deck was run once more by hand under /usr/bin/time, three at a time on six otherwise loaded cores. The extracted pulse run stopped on an S edge at 10.56 ms (design review, section 9), so its figures cover that part of the run.

| bench | time points, schematic | time points, extracted | CPU s, schematic | CPU s, extracted | extracted over schematic, per point |
|---|---|---|---|---|---|
| window | 1,715 | 1,711 | 5.7 | 27.1 | 4.8 |
| hyst | 16,032 | 16,032 | 28.1 | 197.9 | 7.0 |
| retention (85 C) | 4,050 | 4,050 | 24.3 | 159.5 | 6.6 |
| mc_pair | 208 | 208 | 1.2 | 5.2 | 4.2 |
| array | 1,709 | 1,699 | 20.0 | 129.1 | 6.5 |
| sedge | 1,443 | 1,449 | 3.3 | 20.9 | 6.4 |
| read_lin | 712 | 703 | 6.1 | 34.7 | 5.7 |
| zc_mc | 2,008 | 2,008 | 4.9 | 23.3 | 4.7 |
| hold_state | 71 | 70 | 2.3 | 4.5 | 2.0 |
| pulse | 33,613 | 19,975 (stopped) | 102.0 | 392.1 | 6.5 |

The extracted cell takes the time points of the schematic, so its cost is in the point itself, 4.2 to 7.0 times a schematic one for every bench whose transient dominates, against the target of 3.5. The short benches (mc_pair, hold_state) are dominated by their operating point. Only tt was measured, and the row floors of the extracted sign-off, with its fault runs, are not given yet (order of work, step 8).

## 4. Earlier floorplan

The floorplan before this one drew ten groups, each in its own ring, with dummies of the full row length, and packed them in shelves. On the sizes before the present ones it measured 15,018 um2 in signoff, and its extracted run is recorded in this file at commit 8eb9724. Those figures do not describe the present layout, which has not been through the extracted benches.
