# Stage breakdown with the base networks as drawn

The p1db bench prints the breakdown of each stage (bv1_v, bv2_v) beside the peak V_CE of the compression step. Before its transient, the bench sweeps the coils' supply ends (vc1, vc2) from 0.8 to 2.2 V in a `dc` analysis, from a source of its own that is tied to them through 1 mohm for that analysis alone and through 1 Tohm in the transient. The collector feed resistors R_C1 and R_C2 are therefore out of the sweep. Through them, Q1 at slow, 125 C would reverse only above 2.29 V at the supply (design review, finding 19), past the end of the sweep. The references are current sources, so only the collectors move, each through its coil, while the mirrors, ballasts and reference nodes stay as drawn. The post prints bv_sweep_v, the highest V_CE that the sweep reached. Each stage's base is fed from its reference node through its ballast (R_B1, R_B2), so the drop from iref1 to b1 (and from iref2 to b2) has the sign of the stage's DC base current. Both nodes are labelled in the core's top cell, and no device current is needed.

## Criterion

The breakdown of a stage is the V_CE at which its base current first reverses (the drop across the ballast crosses zero), with V_CE2 taken as v(c2) - v(e2). Past that point the avalanche holes exceed the base recombination current, and the base network has to sink the difference. The bias then depends on the network's DC impedance, which is how Q1's base floated up behind the 2.1 kohm ballast near P1dB. The crossing is a sign change, so it needs no fit range or threshold.

The rise of I_C above its Early line was also tried, with the line fitted over V_CE of 0.9 to 1.1 V. At 125 C, I_C is 5 % above the line 0.07 to 0.30 V before the base current reverses, because self-heating raises beta and the bases are current-fed. At -40 C the order is reversed at the typical and fast corners. That criterion therefore mixes heating with avalanche and depends on the chosen fraction, and it was not used.

## Curves

With R_B1 of 540 ohm, at 1.32 V (the supply does not enter the sweep, so 1.08 V gives the same figures):

| corner | temp | bv1 | I_C1 at bv1 | bv2 | I_C2 at bv2 |
|---|---|---|---|---|---|
| typ | -40 C | 1.628 V | 2.13 mA (+5.5 %) | 1.645 V | 5.26 mA (+7.7 %) |
| typ | 125 C | 1.587 V | 3.98 mA (+17.9 %) | 1.626 V | 9.67 mA (+25.6 %) |
| slow | -40 C | 1.741 V | 2.20 mA (+10.6 %) | 1.759 V | 5.43 mA (+14.1 %) |
| slow | 125 C | 1.708 V | 4.40 mA (+36.3 %) | 1.749 V | 10.44 mA (+48.8 %) |
| fast | -40 C | 1.521 V | 2.09 mA (+2.7 %) | 1.537 V | 5.15 mA (+4.0 %) |
| fast | 125 C | 1.477 V | 3.76 mA (+8.5 %) | 1.513 V | 9.19 mA (+12.9 %) |

The percentages are the rise above the Early line. Q1's collector current doubles 0.2 to 0.45 V above the reversal, and at -40 C Q2's does not double within the sweep. With the earlier 2.1 kohm ballast the reversal fell within 35 mV of these figures (1.480 V for Q1 at fast and 125 C), since it is set mainly by the multiplication at which the hole current equals the base current, not by the network.

The sweep ends at 2.2 V. Beyond it, the runaway current at the fast corner stalls the solver and voids the run. Every corner reverses below 1.8 V, and the post fails when a stage does not reverse within the sweep or has no forward base current at its start.

## Input power at breakdown

pin_bv_dbm is the input power at which either stage's peak V_CE first reaches its breakdown, interpolated linearly in dB between the two steps around the crossing. Peaks are taken over the whole step, including its settling. When no step reaches breakdown, pin_bv_dbm is the last step of the sweep (-10 dBm), the post says that it is a lower bound and prints pin_bv_bound = 1. When the reference step already reaches it, the post fails. soa_margin_db is pin_bv_dbm less ip1db_dbm, so a positive margin means that both stages compress before either reaches breakdown.

The figures in the Curves section come from the sweep of the supply before the collector feeds were added, when the supply and the coils' supply ends were one net behind the bond wire. Sweeping vc1 and vc2 gives the same bv1_v and bv2_v within 1 mV (1.477 and 1.513 V at fast, 125 C, in a hand run of the bench's dc analysis on the schematic with its wire loads).
