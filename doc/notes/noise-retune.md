# Noise retune and the input P1dB goal

The released core gave NF 2.149 dB at typical and 3.045 dB at slow, 125 C, 1.08 V, with R_B1 (20 %), R_FB (13 %) and stage 2 (7 %) as the largest shares of F - 1 after Q1 itself (`make noise` on the extracted core, doc/record/noise_budget.csv of that commit). The goals are NF at most 1.8 dB at typical and 2.7 dB at every point, input P1dB at least -24 dBm at every point, and supply power no higher than 10.45 mW at typical.

The search figures below are from the schematic with the wire loads of the first extraction, one run each (sp and nf at the tuning points, p1db at fast, -40 C, 1.32 V with the sweep cut after -19 dBm). The time constant is the stage-1 bias response to iref1 (`make tau`, sweeps/bias_tau.py) at slow, -40 C, 1.08 V.

| attempt | R_B1 | R_FB | R_E | f_ser | NF typ / worst | IP1dB | tau |
|---|---|---|---|---|---|---|---|
| released | 539 ohm | 56 ohm | 8.2 ohm | 1.1 GHz | 2.15 / 3.08 dB | -23.18 dBm (extracted) | 75 ns |
| 1 | 1.08 kohm | 31 ohm | 13.4 ohm | 1.1 GHz | 1.78 / 2.66 dB | -24.12 dBm (180 ns steps) | 114 ns |
| 2 | 1.34 kohm | 31 ohm | 13.4 ohm | 1.6 GHz | 1.72 / 2.61 dB | -24.42 dBm | 72 ns |
| 3a | 1.62 kohm | 56 ohm | 8.2 ohm | 1.6 GHz | 1.81 / 2.73 dB | -23.73 dBm | 82 ns |
| 3b | 1.62 kohm | 48 ohm | 9.6 ohm | 1.6 GHz | 1.78 / 2.69 dB | -24.06 dBm | 82 ns |
| 3c | 1.62 kohm | 42 ohm | 10.8 ohm | 1.6 GHz | 1.74 / 2.65 dB | -24.32 dBm | 82 ns |
| 3d | 1.62 kohm | 31 ohm | 16.0 ohm | 1.6 GHz | 1.70 / 2.61 dB | -23.85 dBm | 82 ns |

Attempt 1 met the noise goals on the schematic, but the larger ballast multiplied the stage-1 bias time constant by 1.5, which the p1db steps, the onset hold, turn-on and the CI time would all have carried. The time constant is set by C_FB, which R_C1 makes Miller-multiplied at b1 (the plan's section "Power-down"), so attempt 2 moved f_ser from 1.1 to 1.6 GHz. C_FB falls from four 30 um plates to two, L_FB is 3.73 nH for f_par at 8.7 GHz, and the bare stage's negative band still starts above it (2.14 GHz at slow, `make pfsf`). That took 45 % off the time constant at no cost in S21, S11, NF or mu above 1 GHz, so R_B1 could then grow to 1.62 kohm at a time constant of 83 ns on the extracted core, near the released 75 ns. Mirror 2's emitter resistor is narrowed to 0.5 um so that its longer value fits beside the reference device, and it is set for 5.96 mA in stage 2 at typical (10.39 mW).

The input P1dB goal is missed in every attempt that meets the noise goals. The compression is in stage 2 at fast, -40 C, where the gain is highest, and the goal then asks for less gain there, while S21 at slow, 125 C, 1.08 V (15.55 dB extracted, against 15 dB) asks for more. R_E, the give-back lever of the plan, trades the two along the table, and its rise also pulls S11 at slow, 125 C towards -8 dB. Two more levers were tried on attempt 2's values and did not help: R_C2 halved (-24.54 dBm, so stage 2 does not compress on its collector headroom) and R_B2 halved with its mirror resistor (-24.24 dBm, only the 0.26 dB of gain it costs). A lower R_C1 would narrow the gain spread (0.5 dB at 85 ohm) but takes Q1 below the feed resistance that its breakdown needs at fast, 125 C, 1.32 V (Large-signal safe operating area).

Attempt 3d was taken, with `make tune` over the input and output networks (doc/tune.txt, S21 at least 15.5 dB and S11 at most -9 dB as soft targets, the IP1dB goal through the gain at fast, -40 C, 1.32 V). On the extracted core it gives NF 1.677 dB at typical and 2.542 dB at worst, and IP1dB -24.34 dBm at fast, -40 C, 1.32 V and -24.26 dBm at 1.08 V (`signoff sim signoff/lna.toml p1db` at those points). ip1db_goal therefore stands in signoff/pending with that figure; the binding ip1db row (at least -25 dBm) is met.

The wire loads of sweeps/wire_loads.txt were taken from the first extraction. With C_FB halved and the collector bars widened for current density, the extracted loads on fbm, inb, c2 and out differ by 10 to 15 fF from them, so the loads were replaced by this extraction's after the search. With them the schematic agrees with the extracted core within 0.11 dB in S21, 0.03 dB in NF and 0.26 dB in S11 at typical, at slow, 125 C, 1.08 V and at fast, -40 C, 1.32 V (`python3 -m sweeps.tune --check` against the sp and nf benches).
