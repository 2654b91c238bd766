# Compression above the stage-1 breakdown at 1.32 V

## Failure

Before the collector feeds, the coils' supply ends sat on the supply, so each stage's collector sat near vdd, and its base current reversed only 0.16 to 0.42 V above the 1.32 V end while the stage-1 tank swung c1 by 0.3 to 0.65 V at compression. At 4 of the 12 points the compression step drove Q1 above its breakdown with the base network as drawn, and at fast, 125 C, 1.32 V Q2 as well. Worst there, Q1 peaked at 1.85 V against bv1 of 1.48 V, and the input power at which it first reached bv1 (pin_bv_dbm) was 9.7 dB below the input P1dB.

## Fix

A collector feed resistor of rppd on each stage runs from vdd to the coil's supply end, which is decoupled to gnd by 5.4 pF inside the core: R_C1 of 130 ohm (10 um wide, 118 ohm at bcs and 125 C) and R_C2 of 30 ohm (20 um wide). The PTAT bias makes the drop I_C R_C largest where the breakdown is lowest, 0.40 V on Q1 at fast, 125 C. The breakdown sweep now drives vc1 and vc2 from a source of its own, so the feeds stay out of it (doc/notes/stage-breakdown-criterion.md). L_FB and the match were retuned (doc/notes/collector-feed-retune.md).

## Figures

Both columns come from the p1db bench on the extracted core. The columns before come from `signoff sim signoff/lna.toml p1db --corner CORNER` on the layout of the commit before the change, with the present post and the steps of 60 ns that the bench then had. The columns after come from the clean-clone CI run of `signoff run signoff/lna.toml` on the layout with the feeds, with steps of 120 ns (doc/notes/settled-steps-after-collector-feeds.md). Where no step reaches breakdown, pin_bv_dbm is the sweep's last step (-10 dBm), a lower bound, and so is the margin.

| corner | vdd | temp | IP1dB before | pin_bv before | margin before | IP1dB after | pin_bv after | margin after |
|---|---|---|---|---|---|---|---|---|
| typ | 1.08 V | -40 C | -20.89 dBm | -15.18 dBm | 5.70 dB | -22.19 dBm | at least -10.00 dBm | at least 12.19 dB |
| typ | 1.08 V | 125 C | -17.37 dBm | -14.75 dBm | 2.62 dB | -20.10 dBm | at least -10.00 dBm | at least 10.10 dB |
| typ | 1.32 V | -40 C | -21.09 dBm | -20.32 dBm | 0.77 dB | -22.31 dBm | at least -10.00 dBm | at least 12.31 dB |
| typ | 1.32 V | 125 C | -17.03 dBm | -20.76 dBm | -3.74 dB | -18.92 dBm | at least -10.00 dBm | at least 8.92 dB |
| slow | 1.08 V | -40 C | -19.79 dBm | -11.62 dBm | 8.17 dB | -21.05 dBm | at least -10.00 dBm | at least 11.05 dB |
| slow | 1.08 V | 125 C | -16.75 dBm | -10.23 dBm | 6.51 dB | -19.19 dBm | at least -10.00 dBm | at least 9.19 dB |
| slow | 1.32 V | -40 C | -20.03 dBm | -15.77 dBm | 4.26 dB | -21.20 dBm | at least -10.00 dBm | at least 11.20 dB |
| slow | 1.32 V | 125 C | -16.70 dBm | -15.41 dBm | 1.30 dB | -18.12 dBm | at least -10.00 dBm | at least 8.12 dB |
| fast | 1.08 V | -40 C | -21.94 dBm | -18.84 dBm | 3.10 dB | -23.15 dBm | at least -10.00 dBm | at least 13.15 dB |
| fast | 1.08 V | 125 C | -18.02 dBm | -19.06 dBm | -1.03 dB | -20.84 dBm | at least -10.00 dBm | at least 10.84 dB |
| fast | 1.32 V | -40 C | -22.05 dBm | -25.67 dBm | -3.62 dB | -23.18 dBm | -14.42 dBm | 8.77 dB |
| fast | 1.32 V | 125 C | -17.19 dBm | -26.86 dBm | -9.68 dB | -19.61 dBm | at least -10.00 dBm | at least 9.61 dB |

Only fast, -40 C, 1.32 V still reaches breakdown within the sweep, 8.77 dB above its compression point.

## Cost

The input P1dB fell by 1.1 to 2.8 dB at every point. With the 60 ns steps of the columns before, the same layout with the feeds read 1.4 to 2.9 dB lower (`signoff sim` at each corner), because the longer steps let the bias settle and raise the figures by up to 0.3 dB. The lower collector voltages let the stages saturate earlier in the trough of the swing (at fast, 125 C, 1.32 V, V_CE1 swung from 0.39 to 1.25 V at its compression step in a hand run on the schematic with its wire loads), and the retune added 0.2 to 0.3 dB of gain. The worst point, fast, -40 C, 1.32 V, moved from -22.05 to -23.18 dBm against the specification's -25 dBm. Smaller feed resistors would give some of it back, at the cost of the margin that the table shows. IIP3 fell too (doc/notes/iip3-after-collector-feeds.md).
