# lawn-synapse matched primitives

## 1. Design

The matched structures of the memcell are drawn from rows of several devices. A row is one hv diffusion holding the fingers of two or more devices in the order of a pattern, for example `DABBAD`, where `D` is a dummy gate tied to the row's bulk and each other letter is a device. Fingers of different devices that touch share a source/drain column, so their nets there must agree. A dummy between them frees both columns. Each source/drain net of the row has its own Metal2 strap over the diffusion, each gate net its own poly bar (the first above the row, the second below), and the dummies tie to a Metal1 rail below the row that joins the bulk columns at the ends.

A long device can be drawn as units of several gates in series, each unit standing for one letter of the pattern. The inner columns of a unit carry no strap, and the netlist shows one instance for each gate, so that LVS compares like with like.

The generator refuses a pattern it cannot draw and names the reason. It refuses an unknown letter, a device with no finger, W or L under the kit minimum, more than two gate nets, a dummy inside a row with two gate nets, touching fingers that share no net, and a W that holds fewer Metal2 straps than the row has source/drain nets (a W holds (W - 0.29 um) / 0.5 um straps, rounded down, plus one).

The cascoded mirror places its mirror row and its cascode row one above the other with the same pattern. The mirror gates are joined to IN, the drain of the input cascode (wide-swing connection), and the cascode gates are brought out as VC. Because the cascodes of A and B share no net, the pattern puts a dummy between unlike devices. The mirror drains XA and XB rise on Metal3 beside the rows, and the whole mirror lies inside a ring of its bulk's taps.

The common-centroid pair is one row `DABBAD` with the tail joined between unlike fingers. The gate of A is strapped above the row and the gate of B below it.

## 2. Test cells

The test cells are listed below. Each is in signoff/primitives.toml, and their sizes are in lawn_synapse/cells/primitive_tests.py.

| cell | ports | devices | pattern |
|---|---|---|---|
| pt_nmirror | IN OUT VC XA XB VSS | 1:1 nmos mirror, W 4 um L 2 um, cascodes W 4 um L 1 um | DADBBDAD in both rows |
| pt_pmirror | IN OUT VC XA XB VDD | 1:2 pmos mirror, A W 4 um, B W 8 um, L 2 um, cascodes L 1 um | DBBDAADBBD in both rows |
| pt_pair | DA DB GA GB TAIL VSS | nmos pair, each device W 8 um (two fingers of 4 um) L 2 um | DABBAD |
| pt_stack | DA DB G VSS | 1:1 nmos mirror, each unit two gates of W 2 um L 1 um in series | DABBAD |

pt_stack has no bench. It is in DRC and LVS only, to hold the series units to their netlist. The generator draws the other ratio of each kind too (a 1:2 nmos and a 1:1 pmos mirror). These are read back by tests/test_matching.py and pass the layout check, but they have no test cell and are not run through DRC or LVS.

## 3. Results

The figures below come from `signoff run signoff/primitives.toml` (signoff 1.6c) in `bash .ci/run` on a clean clone on 2026-12-23, on the extracted netlists. The verdict of that run was SIGNOFF PASS, with every cell clean in DRC and LVS and the four faults of section 4 caught. The hand values are worked at tt in tests/test_primitive_benches.py from single-device operating points and the kit's mismatch coefficients.

| row | limit | tt | ss_hot | ff_cold | by hand, tt |
|---|---|---|---|---|---|
| nmirror_ratio (%) | at most 0.3 | 0.086 | 0.079 | 0.101 | 0.081 |
| nmirror_rout (MOhm) | at least 150 | 320 | 345 | 277 | 323 |
| pmirror_ratio (%) | at most 0.1 | 0.0015 | 0.0012 | 0.0017 | 0.0014 |
| pmirror_rout (MOhm) | at least 5000 | 16,900 | 12,800 | 19,900 | 16,800 |
| pair_offset, sigma of 40 samples (mV) | at most 4.5 | 2.60 | | | 2.49 |

The mirror benches hold OUT at 1.65 V and read the output resistance from OUT at 1.55 V and 1.75 V. The nmos mirror takes 4 uA into IN and the pmos mirror 2 uA out of IN. VC is set by a replica of the cascode whose source is held at 0.45 V from the rail (nmos) or 0.5 V (pmos). The pair bench sets 10 uA in the tail, the gates at 1.2 V and both drains at half the supply, and reads the gate voltage difference at which the drain currents are equal.

The ratio figures are systematic only. Random mismatch of these small test mirrors is far larger: a 200-seed schematic run gave a sigma of the current ratio of 2.87 % (nmos) and 1.36 % (pmos), against 3.0 % and 1.39 % by hand. No row of the project measures it yet.

## 4. Layout checks

Two checks read the GDS. `make check-geometry` runs tests/test_matching.py, which finds each finger's device by the net of the source/drain strap beside it, named by the cell's labels, and calls a gate whose poly is on the bulk net a dummy. It fails when the gate centroids of the pair's two devices differ by more than one 5 nm grid step in x or y, or when a mirror row's finger order differs from its pattern. `make check-layout` runs lawn_synapse/check_layout.py on every GDS the project builds. It fails when a MOS gate does not lie inside a closed ring of its bulk's taps, or when a row of two or more gates does not end in a gate tied to a tap of its bulk at each side.

The faults of signoff/primitives.toml are listed below. Each patch breaks a copy of a generator, and sign-off requires its check to pass on a clean copy and fail on the broken one.

| fault | patch | check that must fail |
|---|---|---|
| pair_finger_moved | the pair drawn as DAABBD | make check-geometry |
| mirror_fingers_swapped | the first A and B fingers of each mirror row exchanged, every gate still on IN | make check-geometry |
| removed_guard_ring | pt_ptap_ring and pt_ntap_ring drawn without their ring | make check-layout |
| missing_dummy | the pair drawn as ABBAD | make check-layout |

## 5. Limitations

- In the pair's row the outer columns next to the dummies are drains of A, so DA carries two dummy junctions and more drain area than DB. This cannot be avoided with `ABBA` on one diffusion and a shared tail, and the extracted wiring capacitance to VSS is 0.67 fF on DA against 0.02 fF on DB.
- In pt_nmirror two cascode-row dummies lie between IN and XB, so an off device couples the input to the output side.
- The layout check takes an end gate as a dummy when its poly is joined to any tap of its bulk type in the cell. A device whose gate is tied to the bulk at the end of a row passes.
- The pair_offset figure changes with the order of the devices in the extracted netlist, because each device draws its own random numbers. Its spread over sets of 40 samples is about 11 %.
