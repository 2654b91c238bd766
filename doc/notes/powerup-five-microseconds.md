# Power-up on lna_ref over 5 us

The powerup bench on lna_selfbiased runs 5 us, because lna_ref needs up to about 1.2 us to start and the stage-1 bias then settles for several hundred nanoseconds. At the bench-biased powerup's fixed 50 ps step the run took 89 s of CPU at typ, 1.2 V, 27 C with the first cut of lna_ref (100,021 time points), about 18 minutes over the 12 points.

powerup_sb lets the step grow to 2 ns and holds it near 50 ps over the ring window, the last 0.2 us. An idle, lossless 2.9 GHz tank (1 nH, 3 pF, on its own node), kicked by a 20 ps current pulse at 4.8 us, keeps ringing to the run's end, and the step control follows it. The bench prints ring_step_ps, the largest step in the window, which is 50.1 ps at every point run. The run takes about 6,900 time points and 13.9 s of CPU at typ.

Two other ways were tried. A pulse source with zero pulse width sets no breakpoints in this ngspice, so the step stayed at 2 ns. With breakpoints every 50 or 100 ps the step is held, but ngspice restarts the integration at each breakpoint with a backward-Euler step of a tenth of the interval, which damps a ring. On a separate test circuit, a tank at 8.7 GHz held at a 0.13 mV peak-to-peak limit cycle by a cubic negative conductance on a 1 V node, the peak-to-peak over 4.8 to 5 us read 0.1339 mV with a 50 ps largest step over the whole run, 0.1344 mV with 2 ns and no help, 0.1349 mV with the kicked tank, and 0.1235 mV with breakpoints every 100 ps (0.4318, 0.4314 and 0.4164 mV for a 0.43 mV cycle). A standing ring is followed by the step control at any largest step, so the tank serves only to read the window at the old resolution.

On the LNA, two hand runs of powerup_sb's deck at slow, -40 C, 1.08 V from the same run folder, one as committed and one with a 50 ps largest step throughout and no tank, agree on power_mw (6.706113 both) and ic1_ma, and both ring_mv figures are residue far under the stability row's 1 mV (2.1e-5 mV with the long steps, 8.0e-9 mV with 50 ps). The long steps read vdd_peak_v 3.4 mV lower (1.1751 against 1.1785 V) and t_start_us 58 ns later (0.934 against 0.876 us), and took 9.0 s of CPU against 106.3 s. A ring was not produced in the LNA itself: the C_FB fault, R_FB cut to a few ohms and a negative conductance of 30 or 100 mS at rfout each left it quiet in hand runs of the 1 us powerup or of powerup_sb.
