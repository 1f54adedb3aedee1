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
