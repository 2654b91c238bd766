# CI time of the benches on lna_selfbiased

The five benches on lna_selfbiased run at the 12 points of the three corners, and powerup_sb once more at each corner's own point for power_sb. Three runs of `signoff sim signoff/lna.toml sp_sb nf_sb tone_sb powerup_sb enable_sb --corner CORNER --samples 0 -j 2` (extracted core, lna_ref's schematic at fd818bf, the machine shared with other work) took 406, 327 and 412 s of CPU at typ, slow and fast, 19.1 CPU-minutes together. That is about 4 CPU-minutes over the 15 that the benches were allowed.

One bench at one point at a time, two at once, gave these CPU times in seconds (user and system, including signoff's own work and the post):

| bench | typ, 1.2 V, 27 C | slow, 1.08 V, -40 C | fast, 1.32 V, 125 C |
|---|---|---|---|
| sp_sb | 6.7 | 6.7 | 8.0 |
| nf_sb | 6.8 | 5.8 | 7.1 |
| tone_sb | 12.1 | 14.1 | 13.9 |
| powerup_sb | 13.9 | 17.6 | 17.1 |
| enable_sb | 73.0 | 84.3 | 106.0 |

enable_sb takes about two thirds of the total. Its cost is the 39 devices of lna_ref, most of them PSP MOS, evaluated at every step of 480 ns of transient that the -40 dBm tone holds to steps near 10 ps. The bench-biased enable takes 35.0 s at typ by the same measure, and tone 9.2 s. A largest step of 20 ps instead of 10 ps saves nothing, because the tone sets the step, and KLU in place of Sparse saved 9 % in one hand run at typ with the same figures to four digits.

Two ways to come back under the allowance are open. enable_sb can run at one corner's four points (slow, where the turn-on is slowest), which saves about 9 to 11 CPU-minutes but leaves off_current_sb and turn_off_sb unjudged at fast. Or the allowance can be raised, since the whole CI measured 106 to 129 CPU-minutes in its last clean-clone runs and would then reach about 125 to 148.

## With both leaves extracted, and KLU in the long transients

Once signoff/lna.toml listed lna_ref's layout, the benches took Magic's extraction of it, in which every gate finger is a device of its own: 448 MOS fingers where the schematic has 16 devices. ref_start at slow, 125 C, 1.32 V then ran past its 5 minutes (it had reached 13 us of 104 us after 2 minutes of a hand run), and enable_sb at slow, -40 C, 1.08 V ran past its 5 minutes too, against 13 s and 91 s once the fingers are merged. `make ref` now writes build/extracted/lna_ref_merged.spice with layout/merge_fingers.py, which joins the fingers that share gate, bulk, length and both diffusion nets into one device with their summed width and junction areas, their count as ng and every wiring capacitance kept, and signoff/lna.toml simulates that netlist (its `extracted` key), which the sign-off matches against the schematic.

The transient benches that run longest (p1db, onset and the shared tone and powerup analyses, bench-biased and self-biased alike) now select KLU. p1db at fast, -40 C, 1.32 V took 318 s of CPU with KLU against 447 s with Sparse, run alone, and printed the same figures to the last digit (ip1db_dbm -24.336, pin_bv_dbm -17.568, soa_margin_db 6.7676). onset at fast, -40 C, 1.32 V, tone and powerup at typ, 1.2 V, 27 C, and enable at slow, -40 C, 1.08 V printed the figures of the clean-clone CI run of 85be992 with KLU, except the enable's off current, 19.105 pA against 19.082 pA. The noise decks keep Sparse, because KLU breaks .noise in this build. The whole CI time is in the issue's closing run (README).

## The first whole run with both leaves extracted

The first clean-clone `.ci/run` with lna_ref drawn (commit 58861a8, 8 cores) failed after 30 min 1 s and 149 CPU-minutes (8,730 s user, 183 s system), with lna_core and lna_ref at SIGNOFF PASS and lna at SIGNOFF FAIL, for two reasons.

- With KLU, the operating point of lna_selfbiased with en low at fast, 125 C, 1.32 V did not converge (the HBT temperature limiter received NaN, and gmin and source stepping failed), so off_current_sb, turn_on_sb and turn_off_sb had no value there. With Sparse the same run converges (ic_off_ua 0.0029 uA, t_off_ns 20.5) in 127 s of CPU. The enable analyses are back on Sparse.
- The stuck start-up fault's ref_start at slow, -40 C, 1.32 V did not finish in its 5 minutes. With the injector held on, the outputs drive about 0.2 mA into the mirrors, and after the ramp the steps fell near 0.3 ns at reltol 1e-4 (100.2 us of 104 us after 7 minutes of a hand run). At ngspice's default reltol the same deck finished in 5 s with 203,222 nA through gnd_start. ref_start now runs gear at the default reltol: the unfaulted cell then starts in 0.67 to 1.23 us over the 12 points against 0.72 to 1.26 us at reltol 1e-4 (signoff sim, drawn lna_ref), and the faulted one reads 66,207 to 289,440 nA at all 12.

The run's CPU went mostly to p1db (4,546 s summed over its run folders), enable_sb (938 s), onset (740 s) and the wrong-phase fault (644 s), which reran the whole enable bench at the 12 points to judge off_current. The off currents now have a bench of their own, enable_off and enable_off_sb, a single operating point with en low, so that the fault reruns no transient. enable and enable_sb keep turn-on and turn-off. At slow, -40 C, 1.08 V the split enable bench gives the same t_on_ns (374.95) and t_off_ns (41.624) as before, and at fast, 125 C, 1.32 V enable_off gives 0.0029 uA, as the whole bench did.

The next clean-clone `.ci/run` (commit 38785b6, 8 cores) passed in 27 min 46 s and 148 CPU-minutes (8,693 s user, 180 s system), with lna_core and lna_ref at SIGNOFF PASS and lna at SIGNOFF OPEN on its pending rows. Summed from the run folders, p1db took 5,002 s, enable_sb 1,169 s, onset 897 s, enable 484 s and the wrong-phase fault 13 s. Both budgets hold by less than a tenth, so the next bench added must come with a saving. A second clean-clone run, of bfa76ab (the same code with that run's datasheet and documents), gave the same values and datasheet in 25 min 32 s and 142 CPU-minutes (8,357 s user, 182 s system).
