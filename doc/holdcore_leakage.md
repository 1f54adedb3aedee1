# Hold-node leakage of holdcore

## 1. Hold switch

The hold node H is reached only through the inner switch S2, an sg13_hv_nmos of 0.5 um by 0.45 um whose gate is at ground in hold. The T-switch's middle node M and the integrator output Z are driven by the follower F while S is low, so S2 sees only the follower's offset across it, and its source and drain junctions sit at the state voltage against the substrate. The design review asked for an NMOS-only inner switch because an off hv PMOS, with its gate and well at the supply, leaks into a low state through its drain junction.

## 2. Method

The bench benches/holdcore_leakage.sp holds S at 0 V and SB at VDD, forces H, M, Z and F to the state voltage from ideal sources, and reads the current that the source on H must supply. The state is swept from 0.2 V to 2.4 V in 0.1 V steps. A lone sg13_hv_pmos of the same size, gate and well at VDD, drain at the state and source on a node at the state, stands beside it for comparison. The offset parameter moves M and F away from H to model the follower's offset.

Each figure below comes from `signoff sim signoff/memcell.toml holdcore_leakage --corner CORNER --at temp=85`, with `--at offset=0.02` for the second table, on the netlist that signoff extracts from the holdcore layout, at 85 C and the corner's process and supply. The configuration's simulation options (Gear integration, 1e15 ohm node shunts) apply, and the shunts add about 2 fA at a 2 V state.

## 3. Results

The largest leakage over the sweep and the leakage at three states are listed below, in pA, with the follower exact.

| corner | NMOS-only holdcore, largest | at 0.3 V | at 1.2 V | at 2.1 V | PMOS switch, largest | PMOS at 0.3 V | PMOS at 2.1 V |
|---|---|---|---|---|---|---|---|
| tt | 0.068 | 0.006 | 0.034 | 0.060 | 0.43 | 0.36 | 0.064 |
| ss_hot | 0.069 | 0.008 | 0.034 | 0.060 | 0.12 | 0.12 | 0.047 |
| ff_cold | 0.068 | 0.006 | 0.034 | 0.059 | 4.11 | 3.50 | 0.100 |
| sf_hot | 0.069 | 0.008 | 0.034 | 0.060 | 0.57 | 0.46 | 0.052 |
| fs_cold | 0.068 | 0.006 | 0.034 | 0.060 | 0.27 | 0.24 | 0.073 |

With 20 mV between the follower and the state, the NMOS-only figures change by less than 0.01 pA at every corner. The largest change is at ff_cold, 0.3 V, from 0.006 pA to 0.014 pA.

The leakage budget is 2 % of the state window over 10 ms. The hand analysis (`python -m lawn_synapse.sizing`) gives 3.9 pA to 6.4 pA across the corners for the present window and 2 pF. The NMOS-only switch stays below 0.07 pA everywhere, more than 50 times under the budget. The PMOS switch takes 4.1 pA at ff with 85 C at a 0.2 V state, which is the whole budget. This agrees with the design review's 7.1 pA for a device twice as wide.

## 4. Limits of the result

The NMOS-only figure rises linearly with the state, by about 0.03 pA per volt, and hardly changes with process corner. That points to a conductance floor in the models or the simulator rather than to junction leakage, so the true leakage may be lower still. The cap_cmim model has no dielectric leakage term, so the MIM is not covered here. The follower's own input is a MOS gate and was not included. The retention bench covers the whole cell, follower and charge injection included.

## 5. End dummies of the write stage

Every memcell row ends in dummy gates of the least hv length, 0.45 um, with their gate and far side on the row's bulk. In the PMOS rows of the write stage this leaves an off sg13_hv_pmos between VDD and each of the nets E1, TW and Z, and its leakage adds to the write current. The two dummies of the clamp row (Xch_DUMMY1, Xch_DUMMY2) have all four terminals on Z, so they carry no current and are not listed.

The deck benches/dummy_leakage.sp places each dummy alone, with the W of the memcell netlist and its gate, far side and well at VDD. Its near side is held by a source at the voltage that the net takes in operation: E1 at 0.2 V, TW 0.8 V below VDD, and Z swept from 1.0 V to 2.1 V over the state window. The current taken up by that source is the leakage into the net. The NMOS dummies on E1 and Z, with gate and far side on VSS, sit in the same deck on sources of their own. The deck sets its own corner and is not run by signoff. It was run with ngspice 45 as written, at mos_ff, 85 C and VDD 3.6 V, and once more with mos_tt, 27 C and VDD 3.3 V in place of those three lines.

The leakage of the PMOS dummies into each net is listed below. The write current is the hand analysis figure of 1.61 nA (`python -m lawn_synapse.sizing --print-only`, row "write current into Z"), which is the same at every corner. For Z the largest figure of the sweep is given, which falls at 1.0 V.

| net | PMOS dummies | W / L (um) | ff, 85 C (pA) | tt, 27 C (pA) | write current (nA) | share at ff, 85 C |
|---|---|---|---|---|---|---|
| E1 | Xw_DUMMY1, Xw_DUMMY2 | 2 x 2 / 0.45 | 87.9 | 0.66 | 1.61 | 5.5 % |
| TW | Xwt_DUMMY2 | 0.3 / 0.45 | 11.7 | 0.039 | 1.61 | 0.72 % |
| Z | Xwd_DUMMY2 | 1 / 0.45 | 18.2 | 0.076 | 1.61 | 1.1 % |

At 2.1 V the dummy on Z leaks 14.3 pA at ff and 85 C, 0.89 % of the write current. At tt and 27 C every net stays below 0.05 % of the write current. E1 sits near ground while its dummies hold VDD on the far side, so it takes the largest share.

The NMOS dummies draw current out of the same nets, as listed below in pA.

| net | NMOS dummy | W / L (um) | ff, 85 C | tt, 27 C |
|---|---|---|---|---|
| E1 | Xwe1_DUMMY1 | 1 / 0.45 | 7.0 | 0.025 |
| Z at 1.0 V | Xwe2_DUMMY2 | 1 / 0.45 | 10.1 | 0.040 |
| Z at 2.1 V | Xwe2_DUMMY2 | 1 / 0.45 | 16.0 | 0.071 |

On Z the two dummies partly cancel. At ff and 85 C the net leakage is 8.1 pA into Z at 1.0 V and 1.7 pA out of Z at 2.1 V.

The voltages of E1 and TW are estimates of the write stage's operating point and were not checked in a memcell simulation. The other corners and the memcell as a whole were not run. The NWell of the clamp group is on Z, and its junction to the substrate is not part of the MOS model cards, so it is not covered.
