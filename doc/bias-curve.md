# Bias against the reference current

Each stage's collector current is set by its own mirror from iref1 or iref2, so the two reference currents set the gain, noise figure, linearity and supply power of the LNA together. The LNA is specified with 100 uA at 27 C in both references, proportional to absolute temperature. Another reference can be chosen where less power or another compression point is wanted, and both references are then moved together.

The figures below come from `make bias-curve` at the typical corner (tt, 1.2 V, 27 C) on the extracted core (build/extracted/lna_core.spice), with both references at the value given at 27 C and PTAT as in every testbench. S21 and NF come from the sp and nf testbenches, the input P1dB from the p1db testbench and its post as signoff/lna.toml runs them, and the supply power and stage currents from the powerup testbench. IIP3 comes from the Python model, with the transistors' IIP3 from two -35 dBm tones at 8.6 and 8.8 GHz beside it. The record is doc/record/bias_curve_typ.csv and the plot is doc/datasheet/bias_curve.png. At 100 uA the record gives the same figures as `signoff sim` of the same testbenches at typ with their default reference.

| iref (uA) | I_C1 (mA) | I_C2 (mA) | supply power (mW) | S21 (dB) | NF (dB) | input P1dB (dBm) | IIP3, model (dBm) | IIP3, transistors (dBm) |
|---|---|---|---|---|---|---|---|---|
| 50 | 1.24 | 2.95 | 5.15 | 15.20 | 3.01 | -13.65 | -15.07 | -15.15 |
| 55 | 1.37 | 3.26 | 5.68 | 16.07 | 2.85 | -17.16 | -15.04 | -15.10 |
| 60 | 1.49 | 3.56 | 6.21 | 16.83 | 2.71 | -18.54 | -14.97 | -15.02 |
| 65 | 1.62 | 3.86 | 6.74 | 17.50 | 2.60 | -19.27 | -14.85 | -14.90 |
| 70 | 1.75 | 4.17 | 7.27 | 18.09 | 2.50 | -19.72 | -14.71 | -14.77 |
| 75 | 1.87 | 4.47 | 7.80 | 18.62 | 2.42 | -20.02 | -14.54 | -14.61 |
| 100 | 2.51 | 6.00 | 10.45 | 20.57 | 2.15 | -20.57 | -13.49 | -13.68 |
| 125 | 3.16 | 7.52 | 13.11 | 21.78 | 1.99 | -20.55 | -12.30 | -12.74 |
| 150 | 3.80 | 9.04 | 15.78 | 22.54 | 1.89 | -20.53 | -11.05 | -11.82 |

![bias curve](datasheet/bias_curve.png)

## Application note

The supply power follows the reference closely, at about 0.106 mW per uA, and both stage currents scale with it. Where less power is wanted, 75 uA saves a quarter of it (7.80 mW) for 1.95 dB of gain and 0.28 dB of noise figure, with S21 at 18.62 dB and NF at 2.42 dB. Gain falls faster below that, to 15.20 dB at 50 uA, which leaves no margin over the 15 dB limit even at typical. Note that at 100 uA the worst of the 12 points of `signoff run signoff/lna.toml` (16.80 dB in README.md) lies 3.77 dB below the typical S21, and 75 uA already leaves only 3.62 dB over the limit at typical, so a reference below 100 uA must be run through the sign-off corners before it is used.

Above 100 uA the input P1dB does not move, staying between -20.57 and -20.53 dBm up to 150 uA, so a higher reference buys gain, noise figure and IIP3 but no input compression headroom. IIP3 rises by 2.44 dB from 100 to 150 uA in the model and by 1.86 dB in the transistors, and the -12 dBm stretch goal is reached only near 131 uA in the model and 145 uA in the transistors, interpolated linearly between the points. The supply power passes its 13 mW limit near 124 uA (13.11 mW at 125 uA), so the stretch goal cannot be had within the power limit by the reference alone.

A higher input P1dB comes only from a lower reference: -19.27 dBm at 65 uA, -17.16 dBm at 55 uA and -13.65 dBm at 50 uA. This is not more linearity, because IIP3 falls over the same span, to -15.07 dBm at 50 uA. The p1db runs of the same sweep show that at a low reference the gain falls slowly over a wide range of input power before it drops steeply above about -13 dBm, so the 1 dB point moves far for a small change in the gain curve. The compression point must therefore be taken from the testbench at the chosen reference, not interpolated from this table. At every reference no step up to -10 dBm drives either stage's peak V_CE to its breakdown, so the p1db post's breakdown power stays at its lower bound of -10 dBm.

Only the typical corner was simulated at references other than 100 uA.
