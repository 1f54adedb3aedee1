# lawn-synapse

lawn-synapse is an analog weight cell for in-memory computing crossbars on IHP SG13G2. The cell is a floating memristor at 3.3 V, built from the kit's thick-oxide devices around a VDCCTA, with its state held on an on-chip cap_cmim capacitor. The layouts are drawn with the project's own laygo2 technology and primitive library for SG13G2.

## 1. Cells

The cells and libraries of the project are listed below.

| name | kind | status |
|---|---|---|
| lawn_synapse.tech | laygo2 technology for SG13G2 and a writer to klayout.db | built |
| lawn_synapse.primitives | hv MOS rows with end dummies, rows of several devices in a given finger order, cascoded current mirrors (nmos and pmos), common-centroid differential pair, ptap and ntap guard rings, transmission gate, cap_cmim unit array | built; one test cell each, clean in DRC and LVS |
| holdcore | hold switch and 2 pF cap_cmim hold capacitor | layout clean in DRC and LVS |
| memcell | the VDCCTA memristor cell | schematic with every series gate and drawn dummy, measured by every bench at every corner, with the six planted faults of the specification caught; layout drawn at 3,377.5 um2 and clean in DRC and LVS in a working copy of the sign-off configuration, built by `make layout`, not yet signed off. After extraction its incremental pulse train stalls near the low end, so steps_inc is missed |
| cab2x2, colreadout | 2x2 CAB and column read-out (stretch) | not built |

The memcell ports are listed below. VCM is a fixed 1.65 V at every corner, and every bench drives it so.

| port | function |
|---|---|
| P | memristor terminal, row side |
| N | memristor terminal, column side, held at VCM by the read-out |
| S | write enable, 3.3 V logic, high writes |
| VCM | 1.65 V reference for the state clamps |
| IBIAS | 1 uA into the pin; every bias current of the cell is mirrored from it |
| VDD, VSS | 3.3 V and ground |

G is the current that the source on P delivers into the cell divided by V(P) - V(N), read at +0.5 V with S low. A positive voltage from P to N lowers G, and a negative one raises it.

Benches that start from a set state put `.ic` on the hold node at the nominal state vmid and give the other inner nets the operating-point hints of design/nodeset.spice. ngspice's transient operating point is switched off in the sign-off configuration, because its fallback starts with uic and misses the hold node's other pieces on the extracted netlist, so a run whose operating point does not converge is void. Each such bench prints the hold node's error at the first time point (hold_err_mv) and the distance of its first G read from the hand G of that state (g_start_pct, in % of the hand window at the corner). The hold_state bench starts every such configuration at each corner with 40 samples, and its row holds both figures within 5.

The holdcore ports are listed below. The switch is a T-switch whose middle node follows the state in hold, so the NMOS-only inner switch sees no voltage across it.

| port | function |
|---|---|
| Z | integrator output, joined to M while S is high and to F while S is low |
| M | middle node of the T-switch |
| H | hold node, top plate of the capacitor |
| F | follower output that M and Z track in hold |
| S, SB | write enable and its complement |
| VDD, VSS | 3.3 V and ground; VSS also carries the bottom plate |

## 2. Set-up

The project needs the tools below on PATH, with PDK_ROOT pointing at a folder that holds ihp-sg13g2.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification |
| ngspice, Magic, Netgen, KLayout | called by signoff |
| Python 3.11 with venv (python3-venv), GNU make | generators and tests |

The Python packages are kept in a virtual environment, .venv in the project folder. Both `make` and `make test` create it with `python3 -m venv` when it is missing and install the project into it with its test extras, and they install again after pyproject.toml changes. Nothing else needs to be set up. Another interpreter can be given as `make PYTHON=...`, and no virtual environment is made then.

## 3. Use

Two commands are used, and on a fresh machine they are also the whole set-up.

    make        # layouts, the layout check, then each signoff configuration once
    make test   # the same build, check and sign-off, then pytest; prints signoff/pending

`make` builds the GDS of every cell under build/gds, runs the layout check on them and runs `signoff run` on signoff/primitives.toml and signoff/memcell.toml. The last line that signoff prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and SIGNOFF FAIL or ERROR fails the build. `make test` also runs the pytest suite and prints the open items. A failed layout check or sign-off still leaves pytest and the open items to run, and `make test` then fails.

Further targets are listed below.

| target | action |
|---|---|
| make layout | every GDS from source |
| make check-layout | the layout check on every GDS: each MOS gate inside a closed ring of its bulk's taps, each row of two or more gates ended by a dummy tied to the bulk at each side; one line for each miss, exit 1 on any |
| make check-geometry | the matching test on build/gds: equal gate centroids of the pair's two devices, and each mirror row in the finger order of its pattern, with fingers told apart by the net of their drain strap |
| make netlists | rewrites netlists/*.spice from the generators |
| make sizes | prints the hand analysis at every corner, rewrites design/sizes.json and design/bench_params.spice, then runs make netlists |
| make devices | rewrites design/devices.json, the hv MOS sweeps that the hand analysis reads |
| make results | rewrites doc/schematic_results.md from the memcell sign-off run, with the write path from the last `make characterise` run |
| make nodeset | rewrites design/nodeset.spice, the operating-point hints of the benches that set the hold node, from tt schematic operating points |
| make characterise | runs signoff/memcell_characterise.toml: the Monte Carlo rows of pulse trains, write_direction (40 samples at tt, ss_hot and ff_cold) and steps_mc (20 samples at tt), and the S-edge stress bench (2,000 S edges a run at the five corners and 10 samples at fs_cold and ff_cold, rows edges_completed and edges_completed_mc), which take too long for CI and never run in it |

## 4. Files

Sizes have one source, design/sizes.json, written by lawn_synapse/sizing.py together with the bench parameters in design/bench_params.spice and the hand figures of the nominal state at each corner in design/hand_states.json. The netlists in netlists/ are written by lawn_synapse/netlist.py from the same sizes as the layout generators, and a test fails when a committed netlist or size file differs from its generator. GDS and every other output go under build/, which is never committed.

| folder | contents |
|---|---|
| lawn_synapse/tech | layers, rules, templates and grids for SG13G2, and the GDS writer |
| lawn_synapse/primitives | primitive generators |
| lawn_synapse/cells | one generator for each cell, and the primitive test cells |
| design | sizes.json, bench_params.spice, hand_states.json, nodeset.spice, devices.json |
| netlists | SPICE netlists, one for each cell |
| benches | ngspice decks and their post scripts |
| signoff | configurations (memcell_common.toml holds the cells, simulator set-up and shared benches of memcell.toml and memcell_characterise.toml, which runs outside CI), the locked limits and the list of open items |
| doc | design review table, hold leakage study, memcell operating points, schematic results, memcell layout, corner crossings, the planned memcell revision |
| tests | pytest files, with own inputs in tests/cases |

## 5. Open items

signoff/pending is the one list of unmet figures and of the cells, views and checks not yet built. CI prints it, and no release is cut while it holds a row.
