# Compression above the stage-1 breakdown at 1.32 V

With R_B1 at 540 ohm and the retune on the first extraction's loads, the p1db bench compresses every one of the 12 points between -21.73 and -16.82 dBm, and the settled-compression record holds each compression step within 0.004 dB of a 1 us hold. At four points, though, Q1's peak V_CE in the compression step lies above its breakdown with the base network as drawn (the V_CE at which its base current reverses).

| corner | vdd | temp | ip1db | vce1 peak | bv1 | vce2 peak | bv2 | pmax |
|---|---|---|---|---|---|---|---|---|
| typ | 1.32 V | 125 C | -17.54 dBm | 1.777 V | 1.587 V | 1.588 V | 1.626 V | -22 dBm |
| fast | 1.08 V | 125 C | -17.83 dBm | 1.613 V | 1.477 V | 1.377 V | 1.513 V | -20 dBm |
| fast | 1.32 V | -40 C | -21.45 dBm | 1.677 V | 1.521 V | 1.527 V | 1.537 V | -26 dBm |
| fast | 1.32 V | 125 C | -16.82 dBm | 1.946 V | 1.477 V | 1.654 V | 1.513 V | -28 dBm |

At fast, 1.32 V and 125 C, Q2 is above its breakdown as well. At typ, 1.32 V and -40 C, Q1 stays 2 mV below it. At fast, 1.32 V and -40 C, pmax_dbm is -26 dBm, below the -25 dBm that the ip1db row asks the amplifier to handle.

The cause is the headroom of stage 1. Its collector sits near the supply, and its base current reverses only 0.16 to 0.42 V above the 1.32 V end, while the stage-1 tank swings c1 by 0.3 to 0.65 V at compression. The 540 ohm ballast keeps Q1's bias steady through the reversal (the gain no longer drifts), so the gain figures are sound, but the datasheet's maximum input power follows from pmax_dbm.

The circuit was not changed here. A lower stage-1 voltage gain (a lower tank resistance at c1) raises the headroom at the cost of S21 and noise figure. A criterion that credits the base network, such as the V_CE at which Q1's collector current has doubled, would give figures 0.2 to 0.45 V higher (see the note on the stage breakdown criterion).
