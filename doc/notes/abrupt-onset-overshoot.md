# Abrupt onset above the settled input rating

## Failure

The settled input rating, pin_bv_dbm, comes from the p1db bench, whose tone rises in 1 dB steps that the stage-1 bias follows. A tone switched on abruptly, as the transmitter's leakage is at the start of a frame, swings c1 fully before the bias settles, and the first crests after the switch come higher still. At the settled rating both stage-1 points below go over bv1 with the base network as drawn.

| point | tone | bv1 | peak V_CE1 | peak after the onset | time over bv1 | Q2 margin |
|---|---|---|---|---|---|---|
| fast, -40 C, 1.32 V | -14.42 dBm | 1.521 V | 1.581 V | 0.33 ns | 84.7 ns | 0.100 V |
| fast, 125 C, 1.32 V | -10 dBm | 1.477 V | 1.627 V | 0.33 ns | 11.5 ns | 0.052 V |

The time over is taken from the first to the last sample at or above bv1. At -14.42 dBm V_CE1 crests at 1.581 V within 0.5 ns of the switch, then near 1.52 to 1.53 V until about 95 ns, and settles at 1.509 V, under bv1, as the bias follows. The design review (finding 26) gives 1.562 V for the same point and 1.590 V at fast, 125 C with about the same times over. The peaks here lie 0.019 and 0.037 V higher, and the cause was not looked into.

## Fix

The circuit is not changed. The datasheet rates abrupt onset apart from the settled rating: a tone switched on within one period must stay at or below -20 dBm, the transmitter leakage class. The onset bench (benches/onset.sp) holds that with the row onset, a row of the project's own in signoff/lna.toml: onset_margin_v, the least of bv1 less the peak V_CE1 and bv2 less the peak V_CE2 over the run, must be 0 V or more at every point. The bench sweeps bv1 and bv2 exactly as the p1db bench does, then switches on a -20 dBm tone at a zero crossing 10 ns into the transient, ramped over 100 ps, and holds it for 300 ns, four times the 75 ns time constant of the stage-1 bias at slow, -40 C, 1.08 V. The hold must be sized again when that time constant changes.

## Figures

The onset row at every point, from `signoff sim signoff/lna.toml onset -j 2 --corner CORNER` for typ, slow and fast on the extracted core that `make core` builds from the unchanged layout:

| corner | vdd | temp | bv1 | peak V_CE1 | bv2 | peak V_CE2 | onset_margin_v |
|---|---|---|---|---|---|---|---|
| typ | 1.08 V | -40 C | 1.628 V | 1.085 V | 1.645 V | 1.113 V | 0.532 V |
| typ | 1.32 V | -40 C | 1.628 V | 1.330 V | 1.645 V | 1.356 V | 0.289 V |
| typ | 1.08 V | 125 C | 1.587 V | 0.892 V | 1.626 V | 1.030 V | 0.595 V |
| typ | 1.32 V | 125 C | 1.587 V | 1.149 V | 1.626 V | 1.285 V | 0.340 V |
| slow | 1.08 V | -40 C | 1.741 V | 1.024 V | 1.759 V | 1.091 V | 0.668 V |
| slow | 1.32 V | -40 C | 1.741 V | 1.268 V | 1.759 V | 1.334 V | 0.425 V |
| slow | 1.08 V | 125 C | 1.708 V | 0.821 V | 1.749 V | 0.991 V | 0.759 V |
| slow | 1.32 V | 125 C | 1.708 V | 1.076 V | 1.749 V | 1.247 V | 0.502 V |
| fast | 1.08 V | -40 C | 1.521 V | 1.154 V | 1.537 V | 1.138 V | 0.367 V |
| fast | 1.32 V | -40 C | 1.521 V | 1.398 V | 1.537 V | 1.381 V | 0.122 V |
| fast | 1.08 V | 125 C | 1.477 V | 0.987 V | 1.513 V | 1.078 V | 0.436 V |
| fast | 1.32 V | 125 C | 1.477 V | 1.244 V | 1.513 V | 1.329 V | 0.184 V |

Q1 peaks 0.34 to 0.79 ns after the switch at every point. Q2 peaks within 0.62 ns except at fast, -40 C and fast, 125 C at 1.32 V and fast, -40 C, 1.08 V, where its crests creep up as the bias settles and peak 294 to 298 ns after the switch. Its largest crest over the last 30 ns differs from that over the 30 ns before by 0.1 mV or less there. One point takes 50 to 61 s of CPU on one core (`/usr/bin/time` around a one-point `signoff sim ... -j 1`: typ, 27 C, 1.2 V 52 s, slow, -40 C, 1.08 V 60 s, fast, -40 C, 1.32 V 50 s, fast, 125 C, 1.32 V 53 s), so the row adds about 11 CPU-minutes to CI. The bench's time-out is 5 minutes. The whole `signoff run` was not made.

The overshoot table above comes from `python3 -m sweeps.onset_once` on the same extracted core, which runs the onset bench with its tone raised and writes doc/onset-overshoot.csv. The two runs took 133 s of CPU together.
