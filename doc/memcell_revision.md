# lawn-synapse memcell revision for a linear read and a symmetric write

## 1. Why the cell changes

The memcell as built senses V(P) - V(N) with an NMOS input pair whose sources are joined by a two-half MOS bridge, and the state sets the bridge's gate drive through XCTL and the shifter XLS. Three properties of that circuit limit the read, as the read_lin bench and `python -m lawn_synapse.sizing` show at tt (schematic, this commit).

| cause | hand figure | bench figure |
|---|---|---|
| At the low end the bridge runs in weak inversion, so its current saturates once its drain-source voltage passes a few UT | read error 203 % at the low end | 359 % at the low end |
| The pair can steer at most 2 I0 = 2.9 uA, against G(high) x 1 V of 5.4 uA | 2 I0 / (G(high) x 1 V) = 0.52 | read error 45 % at the high end, 38 % at mid-window |
| N is held at VCM, so a read of -1 V puts P at 0.65 V, where the input device and its tail have no headroom | | G(-0.5 V) is 19 to 31 % above G(+0.5 V) |

The write path steers a 2 nA tail into Z through two mirrors for an incremental pulse and through one for a decremental pulse, and S switches the T-switch and the inner switch at every pulse. The mean state step at tt is 6.4 mV up and 7.8 mV down against 9.8 mV by hand, 121 pulses up against 85 down from 10 to 90 % of the window.

None of these is a sizing matter. A linear read to 1 V at every state needs a voltage-to-current conversion that is linear by itself and a gain set by the state that does not depend on the signal.

## 2. Revised circuit

The revised cell converts each terminal voltage to a current in a resistor whose far end a current conveyor holds at VCM, and scales the difference of the two currents by a factor k that the state sets.

| block | function | first sizes |
|---|---|---|
| RP, RN | rhigh resistors from P to XP and from N to XN | 1.0 Mohm each, 0.5 um wide, about 735 squares |
| CCP, CCN | class-AB followers that hold XP and XN at VCM and copy the current that each resistor delivers, IXP = (V(P) - VCM) / R and IXN likewise | quiescent 0.5 uA a side; copies at unity |
| SP, SN | current-steering pairs in weak inversion. Each takes IXP + IB or IXN + IB as its tail and splits it k : 1 - k, with k set by the state | IB = 1.5 uA, so a tail stays between 0.5 and 2.5 uA over +-1 V |
| SI1, SI2 | two more steering pairs on IB alone, driven as SP and SN, whose outputs cancel the split of IB | matched to SP and SN |
| output | P receives (1 - k) IXP + k IXN and N receives (1 - k) IXN + k IXP, so the cell delivers k (V(P) - V(N)) / R | G = k / R |
| state to k | the hold voltage sets the gate difference of every steering pair through a level shift; k runs from 0.15 to 0.9 over the state range | G from 0.15 uS to 0.9 uS, Gmax/Gmin = 6 |
| write | a copy of IXP - IXN, divided down to a few nA, charges the hold capacitor while S is high. Incremental and decremental currents pass the same number of mirrors | about 2 nA per volt |
| hold | holdcore as built, with a half-size dummy on the hold side of the inner switch, driven by SB, to return the charge that the switch moves at each S edge | |

The read is linear because the resistor and the steering are linear in current. In weak inversion a differential pair divides its tail by a ratio that depends only on its gate difference, so k does not move with the signal as long as every tail stays positive. The terminal voltages reach only the resistors, which float, so P can swing from 0.65 V to 2.65 V at a 3.0 V supply. The followers at XP and XN stay at VCM.

The write is symmetric because both signs of the input current pass the same mirrors into the hold node, and the dummy switch returns the charge that the inner switch injects.

## 3. Hand figures to be checked

The figures below are the targets that lawn_synapse/sizing.py will print for the revised cell, each beside its bench.

| figure | target | bench |
|---|---|---|
| read error, three states, +-0.1 to +-1 V | at most 2 % by hand against the 5 % row | read_lin |
| Gmax/Gmin | 6 | window |
| supply at the high end | about 12 uA: 2 x 0.5 uA of followers and their copies, 4 x 1.5 uA of IB, the write and bias chains | window |
| zero-crossing share at 1 kHz | 1.3 x Vos / 1 V, with Vos the follower offset and the resistor mismatch referred to the input; at most 0.6 % for 4 mV | zc_mc |
| step per pulse, up and down | 10 mV each for 0.5 V and 10 us, equal within 10 % | pulse |
| area | two resistors of about 185 um2 of poly each, six steering pairs and the followers under the MIM | area |

## 4. Open points

The layout needs an rhigh resistor primitive, which the library does not have. The steering pairs and IB copies are six matched groups, so the mismatch row must be budgeted again.

One reviewer, given only the specification and sections 1 to 4 of this plan, worked headroom, current range, offset, weak inversion of the steering pairs, supply, window and write symmetry through it. The six failing cases found, and the fixes that the plan must take in before the cell is drawn, are in the design review, section 6. The reviewer did not check the S-edge charge, the level shift, retention, lobe_fall, area or the array rows, and simulated no whole cell.
