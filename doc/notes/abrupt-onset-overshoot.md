# Abrupt onset above the settled input rating

## Failure

The settled input rating, pin_bv_dbm, comes from the p1db bench, whose tone rises in steps that the stage-1 bias follows. A tone switched on abruptly, as the transmitter's leakage is at the start of a frame, swings c1 fully before the bias settles, and the first crests after the switch come higher still. At the settled rating both stage-1 points below go over bv1 with the base network as drawn.

| point | tone | bv1 | peak V_CE1 | peak after the onset | time over bv1 | Q2 margin |
|---|---|---|---|---|---|---|
| fast, -40 C, 1.32 V | -17.57 dBm | 1.521 V | 1.540 V | 0.45 ns | 0.35 ns | 0.139 V |
| fast, 125 C, 1.32 V | -10 dBm | 1.482 V | 1.694 V | 0.34 ns | 57.8 ns | 0.090 V |

These are on the core as retuned for noise (doc/notes/noise-retune.md), whose settled rating is -17.57 dBm at fast, -40 C, 1.32 V. The time over is taken from the first to the last sample at or above bv1. On the released core, at its settled rating of -14.42 dBm, the first point crested at 1.581 V and stayed over bv1 for 84.7 ns, and the second at 1.627 V for 11.5 ns. The design review (finding 26) gives 1.562 V and 1.590 V there with about the same times over; the peaks here lay 0.019 and 0.037 V higher, and the cause was not looked into.

## Fix

The circuit is not changed. The datasheet rates abrupt onset apart from the settled rating: a tone switched on within one period must stay at or below -20 dBm, the transmitter leakage class. The onset bench (benches/onset.sp) holds that with the row onset, a row of the project's own in signoff/lna.toml: onset_margin_v, the least of bv1 less the peak V_CE1 and bv2 less the peak V_CE2 over the run, must be 0 V or more at every point. The bench sweeps bv1 and bv2 exactly as the p1db bench does, then switches on a -20 dBm tone at a zero crossing 10 ns into the transient, ramped over 100 ps, and holds it for four time constants of the stage-1 bias at slow, -40 C, 1.08 V: 300 ns for the released core's 75 ns, and 340 ns for the retuned core's 83 ns (`make tau`). The hold must be sized again when that time constant changes.

## Figures

On the released core the row's worst point was fast, -40 C, 1.32 V at 0.122 V, and every point took 50 to 61 s of CPU on one core (`/usr/bin/time` around a one-point `signoff sim ... -j 1`), about 11 CPU-minutes for the row in CI. On the retuned core the same point gives 0.059 V (`signoff sim signoff/lna.toml onset --corner fast --at vdd=1.32 --at temp=-40`): the larger ballast lets b1 rise further before the bias follows. Q1 peaks within a nanosecond of the switch, and at the fast points at 1.32 V Q2's crests creep up as the bias settles and peak near the end of the hold. The row's figures at all 12 points come from the CI run that the README names.

The overshoot table above comes from `python3 -m sweeps.onset_once` on the extracted core, which runs the onset bench with its tone raised and writes doc/onset-overshoot.csv.
