Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and who worked concrete cases by hand from the kit's VBIC card. The table keeps each finding in the project's terms, with the case that showed it, its severity, the fix, and the test or run that now covers it. Figures in the last column are from the extracted core, from one whole ``signoff run signoff/lna.toml`` after the repairs of the second review, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - C_mu without CJEP: twelve Nx = 10 devices have CJC 44 + CBCO 71 + CJEP 101 = 216 fF, so an L_FB and C_FB sized for 120 fF resonate at 6.75 GHz, not 8.7 GHz.
     - blocks S21 and S11
     - Q1 is 50 emitters. C_mu is taken from the biased array's Y12, so it holds CJC, CJEP, CBCO and the b1 to c1 wire load (89.9 fF at typ), and L_FB and C_FB are computed from it.
     - ``make pfsf`` (doc/pfsf-sweep.txt: C_mu at each corner, f_par 8.70 GHz at typ); rows s21 and s11; the planted C_FB fault, caught by the mu row on the extracted core.
   * - 2
     - f_ser inside the unstable band: with f_ser at 2.5 GHz and R_FB of 10 ohm, Z_in = -0.4 - j289 ohm at 0.65 GHz and mu < 1.
     - blocks mu
     - The bare stage's negative band is found by simulation at each corner (from 2.09 GHz at slow behind the 540 ohm ballast), f_ser is 1.1 GHz, and R_FB (59.5 ohm plus 17.2 ohm of L_FB) keeps Re Z(b1) positive from 0.1 to 8 GHz.
     - ``make pfsf`` (bare-stage sweep open and closed, least Re Z(b1) 8.8 ohm at slow); row mu at every point (least 1.0011, and 1.13 above 1 GHz in doc/tune.txt).
   * - 3
     - Ceiling on the input's real part: with C_pi of 349 fF, Re Z_in is at most 27 ohm plus coil loss, and S11 reaches only -10.1 dB at typ and -8.7 dB at slow.
     - costs S11 margin
     - Q1 of 50 emitters. C_P at rfin is not needed at this cut and is not fitted.
     - row s11 at every point (worst -11.43 dB at slow, 125 C, 1.08 V).
   * - 4
     - IP1dB at fast and -40 C: by the v_pi rule, -25.9 dBm, because PTAT bias lowers V_T and I_C2 together at cold.
     - blocks ip1db
     - I_C2 is 6 mA with Q2 at 100 uA per emitter.
     - row ip1db at every point, and p1db prints op1db_dbm. Worst -22.05 dBm at fast, -40 C, 1.32 V.
   * - 5
     - Breakdown under swing: open-base breakdown is 1.59 V at tt, 27 C and 1.38 V at bcs, 125 C, and a stage-1 voltage gain of 18 swings c1 to 1.75 V at 1.32 V and 125 C.
     - costs margin
     - R_B2 is 584 ohm. Peak V_CE is judged against each stage's breakdown with its real base network (finding 13).
     - vce1_peak_v, vce2_peak_v, bv1_v, bv2_v and pin_bv_dbm from p1db at every point (findings 13 and 23).
   * - 6
     - Supply tank rings at power-up: 20 to 200 pF of undamped decoupling behind 1 nH and 0.5 ohm peaks vdd at 1.71 to 2.07 V, and a ring judged only at rfout is attenuated.
     - costs margin
     - 20 pF of cap_cmim with 6.7 ohm of rppd in series, beside 2 pF undamped. ring_mv is the largest of rfout, on-chip vdd and c1.
     - row stability at every point; powerup prints vdd_peak_v (1.196 V at typ).
   * - 7
     - Power read before the bias settles: over 90 to 100 ns it reads about 6 mW instead of 9.3 mW.
     - blocks the power rows
     - powerup runs 1 us, averages power over 0.9 to 1 us and ringing over 0.8 to 1 us.
     - rows power and power_mismatch (10.51 mW at typ, 11.67 mW worst of 20 samples); ic1_ma and ic2_ma printed.
   * - 8
     - Stage-2 gain at low density: at 25 uA per emitter Q2 needs 200 emitters with C_mu2 of 357 fF, and its maximum stable gain is about 5 dB.
     - blocks S21 at slow
     - Q2 is 60 emitters at 100 uA each.
     - row s21 at every point (worst 17.34 dB at slow, 125 C, 1.08 V).
   * - 9
     - Stepped-power run too long: 31 steps of 30 ns take 2.4 to 4 minutes each, twelve times.
     - costs CI time
     - A -40 dBm reference step, then -30 to -10 dBm in 1 dB steps of 120 ns (findings 11 and 23), 2.64 us in all with a 4 ps step limit. With the enable drawn the sweep starts at -26 dBm, one step below the -25 dBm limits, for 2.16 us (doc/notes/ci-time-with-the-enable.md).
     - One typical p1db run took 5 min 32 s on the extracted core, with ``make record`` running beside it (``signoff sim signoff/lna.toml p1db --corner typ --at vdd=1.2 --at temp=27``); the bench's minutes is 20. The whole ``.ci/run`` on a clean clone with an empty HOME took 15 min 38 s on 8 cores.
   * - 10
     - Mirror ratio depends on beta: both base currents come from iref, so I_C is low by 3.8 % in stage 1 and 6.1 % in stage 2.
     - cosmetic
     - 10.4 ohm in the mirror-1 reference emitter and 558 ohm (60 times R_E, raised) in the mirror-2 reference emitter set the ratios up.
     - ic1_ma and ic2_ma from powerup: 2.54 mA and 6.02 mA at typ, against 2.5 mA and 6.0 mA planned.

The reviews also found the following sound, and nothing here has changed them: DC headroom at slow, 1.08 V and -40 C; mismatch power; NF by hand; coil self-resonance; the CPU budget of CI.

Review of the first circuit, before drawing and modelling
----------------------------------------------------------

The first circuit was reviewed again before the core was drawn. Unless another run is named, the figures below come from one whole ``signoff run signoff/lna.toml`` on the extracted core, after the repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 11
     - Stepped compression read an unsettled bias: at fast, 125 C, 1.32 V a -15 dBm tone raised the gain from 19.1 dB in the first 10 ns to 20.45 dB at 900 ns, because Q1 avalanched and its base current reversed behind the 2.1 kohm ballast, so b1 floated up.
     - costs the ip1db figure's meaning
     - R_B1 cut to 540 ohm (reference base resistor 13.5 kohm), so that b1 stays below the reference node at -15 dBm and the gain settles within 100 ns. Each p1db step lasts 120 ns and is fitted over its last 40 ns (60 ns and 30 ns before the collector feeds, doc/notes/settled-steps-after-collector-feeds.md), and the post fails a step whose gain still drifts by more than 0.05 dB. The ballast costs about 0.35 dB of NF.
     - ``make settled`` (doc/settled-compression.txt): the compression step against a 1 us hold at all 12 points; doc/notes/q1-avalanche-base-float.md.
   * - 12
     - The sweep ended 0.06 dB after the fast, 125 C, 1.32 V point compressed.
     - blocks ip1db at one point
     - The sweep runs from -30 to -10 dBm. Every point now compresses between -22.0 and -16.7 dBm, at least 6.7 dB inside its end.
     - row ip1db at every point (worst -22.05 dBm at fast, -40 C, 1.32 V).
   * - 13
     - Breakdown was listed, not judged: peak V_CE reached 2.04 V at the compression step at fast, 125 C, 1.32 V, against an open-base figure of 1.38 V.
     - costs margin
     - The p1db bench sweeps the collectors with the base networks as drawn and prints each stage's breakdown where its base current reverses (bv1_v, bv2_v: 1.48 to 1.74 V and 1.51 to 1.76 V), the peak V_CE of each stage at the compression step, and pmax_dbm, the largest input power below both. At 4 of the 12 points the compression step lies above Q1's breakdown (worst at fast, 125 C, 1.32 V: 1.85 V against 1.48 V, pmax -27 dBm). An inductively loaded stage at 1.32 V had 0.16 V of swing under that figure. This stood in signoff/pending until the collector feeds of finding 23 mended it, and pmax_dbm gave way to pin_bv_dbm.
     - vce1_peak_v, vce2_peak_v, bv1_v, bv2_v and pin_bv_dbm printed by p1db at every point, and the rows of finding 23; doc/notes/stage-breakdown-criterion.md.
   * - 14
     - The drawn core would have run no DRC or LVS, because kind models holds no drc, lvs or pex, and a ballast slip moves no row.
     - blocks DRC, LVS and the layout fault
     - signoff/lna_core.toml, kind analog, includes its own locked limits with the row function_core. The layout fault draws R_B1 with its width and length swapped.
     - drc, lvs and pex of ``signoff run signoff/lna_core.toml`` (SIGNOFF PASS, 67603 um2); the fault tests/cases/rb1_swapped.patch, caught by lvs.
   * - 15
     - MIM bottom plates add about 100 fF at the input, and S11 at slow, 125 C, 1.08 V could reach -8.6 dB.
     - costs S11 margin
     - Each MIM is turned so that its bottom plate sits where it does least harm (C_in's on inb, C_FB's on fbm). f_ser moved up to 1.1 GHz, which cut C_FB to 5.4 pF and its plate load to about 40 fF. With the plate and wire loads of the first extraction, S11 there fell to -8.3 dB on the schematic, and ``make tune`` retuned R_FB, C_in, C_12, C_M and the coils. C_P was not needed.
     - row s11 at every point on the extracted core (worst -11.43 dB at slow, 125 C, 1.08 V); doc/tune.txt; doc/notes/wire-loads-low.md.
   * - 16
     - Arrays tiled from one-emitter cells would pass LVS but raise CJCP by the card's (Nx/4)^0.8 scaling.
     - costs margin
     - Both arrays are drawn from the kit's npn13G2 PCell at Nx = 10, as in the schematic.
     - lvs, which compares each device's Nx; rows s21 and mu on the extracted core.
   * - 17
     - Inner probes vanish in the flat extracted netlist (xout.e2 becomes xout_e2) and under a layout fault.
     - blocks the layout fault's reruns and the model
     - e2 became a net of the core's top cell, and the benches probe only ports and the labelled nets b1, b2 and e2.
     - every bench of ``signoff run signoff/lna.toml`` on the extracted core, and the C_FB fault, which rebuilds the layout.
   * - 18
     - The model would leave out the supply network: vdd behind the bond wire is 4.4 - j3.2 ohm at 8.7 GHz, shared by both coils.
     - blocks model_s21
     - A firmer RF ground was tried (undamped MIM from 2 to 10.8 pF), which gained 0.05 dB of S21 and was not taken (doc/notes/vdd-rf-ground.md). The model carries the bond wire, both decoupling branches and the shared vdd, the coils' loss and end capacitance, CJCP and r_b of each array, every drawn MIM, rppd and rsil at the corner's value, and the extracted wiring and plate loads (doc/model.md).
     - the model's network test ``tests/test_model.py::test_supply_impedance_seen_by_the_coils`` (vdd at 4.4 - j3.2 ohm at 8.7 GHz through the model's network, against the hand formula), and row model_s21 at typ, slow and fast: 0.064 dB at worst (slow).

Review of the signed-off core, before the release and the enable
-----------------------------------------------------------------

The signed-off core was reviewed again before the release and the enable, with the plan's new sections on the large-signal safe operating area, power-down and views. Unless another run is named, the figures below come from the whole ``signoff run signoff/lna.toml`` on the extracted core after the collector feeds were added (R_C1 130 ohm and R_C2 30 ohm of rppd, each supply end decoupled by 5.4 pF).

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 19
     - The breakdown sweep could not reach a reversal through a collector feed resistor: sweeping the supply, Q1 at slow, 125 C would reverse only at 2.29 V with 110 ohm drawn, past the sweep's 2.2 V end.
     - blocks ip1db, soa_input and soa_margin
     - The p1db bench's dc analysis drives the coils' supply ends (vc1, vc2) from a source of its own, tied to them through 1 mohm for that analysis and through 1 Tohm in the transient, so R_C1 and R_C2 are out of the sweep. The post prints bv_sweep_v, the highest V_CE that the sweep reached.
     - bv1_v, bv2_v and bv_sweep_v printed by p1db at every point (bv1 1.477 to 1.741 V, bv2 1.513 to 1.759 V, each sweep reaching 1.89 to 2.13 V); doc/notes/stage-breakdown-criterion.md.
   * - 20
     - A lower stage-1 tank resistance cannot close the margin, because stage 2 compresses first and sets c1's swing at IP1dB: the margin stays at -9.7 dB at fast, 125 C, 1.32 V whatever G1.
     - blocks soa_margin if chosen
     - Not taken. Both stages have feed resistors instead.
     - row soa_margin at every point (worst 8.12 dB at slow, 125 C, 1.32 V, a lower bound, and 8.77 dB at fast, -40 C, 1.32 V, the one point whose sweep reaches breakdown).
   * - 21
     - A turn-on judged against its own final value passes an amplifier that ends up off.
     - cosmetic
     - The enable bench judges t_on against the gain and phase that it measures with en held high from the start, and t_off against the stage currents over the nanosecond before en falls. ic_off_ua is the figure that catches the wrong-phase fault.
     - the enable bench's rows off_current, turn_on and turn_off at every point and its planted fault (tests/cases/enable_wrong_phase.patch, caught by off_current) in ``signoff run signoff/lna.toml`` of the clean-clone CI run that the README names; tests/test_rfmeas_enable.py (a gain step, a phase step, a record that ends unsettled and a reference that moves). turn_on is met nowhere yet and stands in signoff/pending (doc/notes/turn-on-path.md).
   * - 22
     - A LEF written from the layout would publish b1, b2 and e2 as pins.
     - cosmetic here
     - b1, b2 and e2 are labels and no longer ports, the layout's pin loop takes the port list from the schematic's subcircuit line, and ``make core`` writes build/layout/lna_core.lef with Magic's LEF writer.
     - the lef check of ``signoff run signoff/lna_core.toml`` in the clean-clone CI run that the README names (12 pins, the en port included); tests/test_lef.py, which compares the LEF's pins with the subcircuit's ports and is checked on a case with an extra pin.
   * - 23
     - The input rating lay below the specification's compression point: at 4 of the 12 points the compression step drove Q1 above bv1, worst at fast, 125 C, 1.32 V (1.85 V against 1.48 V at -17 dBm), where Q1 reached breakdown at -26.9 dBm, 9.7 dB below its IP1dB.
     - blocks the release
     - A collector feed resistor of rppd on each stage, from vdd to the coil's supply end, which is decoupled to gnd by 5.4 pF inside the core (R_C1 130 ohm, 10 um wide; R_C2 30 ohm, 20 um wide). The PTAT bias makes the drop largest where bv is lowest: 0.40 V on Q1 at fast, 125 C. L_FB was recomputed for the 3 % larger C_mu and the match was retuned (doc/notes/collector-feed-retune.md). Two rows of the project's own judge the result at every point.
     - rows soa_input (worst -14.42 dBm at fast, -40 C, 1.32 V, and at least -10 dBm at the other 11 points) and soa_margin (worst 8.12 dB at slow, 125 C, 1.32 V, a lower bound, and 8.77 dB at fast, -40 C, 1.32 V, the one point whose sweep reaches breakdown); ``make settled`` (doc/settled-compression.txt); mu from 1 MHz in doc/notes/mu-from-1-mhz.md.
   * - 24
     - ``make typ`` on a fresh clone stopped at the missing layout, and the Python packages came only from .ci/run.
     - blocks the first use
     - The netlist, the layout and the extraction are file targets built from their sources, every simulating target depends on the ones that it reads, and ``make packages`` installs the pins of requirements.txt where they are missing. typ and test depend on it.
     - a fresh clone with an empty HOME running ``make typ`` to its end (7 min 49 s on 98cb852, every row met at tt, 1.2 V, 27 C, with the pinned packages already installed, so that pip installed nothing).
   * - 25
     - No circuit fault was caught through the model, and the model took its temperature apart from the header that it simulates.
     - blocks a planted fault of the specification
     - tests/cases/c12_slip.patch draws C_12 with 6 um plates instead of 16 um in the schematic and the layout, and row model_gain (the model's S21 at least 15 dB at every corner) catches it. The model reads .temp from its header and fails where a temperature given beside it disagrees.
     - the fault in signoff/lna.toml (at typ in a hand run of the model bench under the patch, the model gives 7.22 dB against the transistors' 7.19 dB); tests/test_model.py::test_given_temperature_against_the_header_fails and test_header_without_temperature_fails.

Review of the released core, before the noise retune and the on-chip reference
-------------------------------------------------------------------------------

The released core was reviewed before the noise retune and the on-chip reference, with the plan's sections on noise and linearity, the abrupt onset and the on-chip reference. Findings 26 to 30 come from runs on the released core and 31 to 35 from a reader of the specification and the plan alone. Unless another run is named, the figures below come from the whole ``signoff run signoff/lna.toml`` of the clean-clone CI run that the README names, on the extracted core after the noise retune. Findings 33 to 35 concern the on-chip reference, lna_ref, which is not built yet: the rows named for them are the ones that its configuration will carry.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 26
     - A tone switched on abruptly overshoots the settled input rating before the stage-1 bias follows: at fast, -40 C, 1.32 V a tone switched on at the rated -14.42 dBm takes V_CE1 over bv1 for about 85 ns, and at fast, 125 C, 1.32 V -10 dBm takes it over for about 12 ns.
     - costs margin
     - The onset bench sweeps bv1 and bv2 as the p1db bench does, then switches on a -20 dBm tone within one period and holds it for four time constants of the stage-1 bias. Its row onset holds the least breakdown margin at 0 V or more, and the datasheet rates abrupt onset apart from the settled rating.
     - row onset at every point (worst 0.059 V at fast, -40 C, 1.32 V), its hold sized from the retuned time constant (340 ns, four times 83 ns); tests/test_rfmeas_power.py and tests/test_rfmeas_cli.py (known margins, and a stage that never reverses); the overshoot at the settled rating in doc/onset-overshoot.csv from ``python3 -m sweeps.onset_once`` and doc/notes/abrupt-onset-overshoot.md.
   * - 27
     - NF lay 1.8 dB above the input device's own minimum: 2.148 dB at typical against Q1's NFmin of 0.348 dB, with R_B1 (20 %), R_FB (13 %), L_B (8 %), L_FB (6 %) and stage 2 (7 %) beside Q1 in F - 1.
     - costs margin
     - R_B1 and its mirror resistor three times larger (1.62 kohm), R_FB from 56 to 31 ohm, and the gain given back through R_E (16 ohm, mirror 2's resistor in step). f_ser moved from 1.1 to 1.6 GHz, halving C_FB, so that the larger ballast does not lengthen the stage-1 bias (finding 31). ``make tune`` retuned the input and output networks with the noise goals among its targets (doc/notes/noise-retune.md).
     - rows nf_typ_goal (1.677 dB at typical, at most 1.8 dB) and nf_goal (2.542 dB at worst, at slow, 125 C, 1.08 V, at most 2.7 dB); ``make noise`` (F - 1 from 0.640 to 0.471 at typical), whose blocks sum to the nf bench's figure within 0.01 dB or fail (doc/record/noise_budget.csv, tests/test_noise_budget.py on a matched pad).
   * - 28
     - The reference pins' voltage was not stated, so an integrator's reference sources could not be sized: 0.67 to 0.90 V, within 0.18 V of vdd on chip at slow, -40 C, 1.08 V.
     - costs the integrator's margin
     - powerup prints v_iref1_v, v_iref2_v and vdd_chip_v, and the datasheet's pin table gives both pins' range over the 12 points and the least compliance a source has.
     - the datasheet's pin table from the CI run (iref1 0.67 to 0.84 V, iref2 0.81 to 0.94 V, 0.138 V left for a source at slow, -40 C, 1.08 V); tests/test_datasheet.py (a garbled pin voltage stops the generator).
   * - 29
     - Current density was not checked against the process's ratings (R_C1 and R_C2, their contacts, the straps and the buses).
     - costs reliability margin
     - ``make em`` holds each high-current path's DC current at fast, 125 C, 1.32 V against the SG13G2 Process Specification's ratings at the drawn widths and contact counts. Six paths were over and were widened: the collector lines and bars, the Q2 emitter spine, the bar to R_E and the ground bus (doc/notes/current-density.md).
     - doc/record/electromigration.csv and the datasheet's table from ``make em`` on the retuned core (every path under its 105 C rating, highest ratio 0.76 on the Q2 collector strap); tests/test_electromigration.py.
   * - 30
     - IIP3 depends on the tone spacing, and close spacing needs tight tolerances.
     - cosmetic
     - Every IIP3 figure states its spacing, and ``make record`` adds the transistors' IIP3 at typical with tones 10 MHz apart at reltol 1e-4.
     - doc/record/iip3_10mhz_typ.csv (-13.99 dBm at typ, two windows agreeing within 0.0002 dB); the datasheet's IIP3 figures.
   * - 31
     - C_FB is Miller-multiplied through R_C1, so the stage-1 bias settles with 75 ns at slow, -40 C, 1.08 V, and four times R_B1 would have taken it to about 195 ns.
     - blocks t_on, costs CI time
     - ``make tau`` measures the time constant from the collector current's response to iref1 (checked on an RC of known time constant). The retune moved f_ser to 1.6 GHz, which cut the time constant by 45 %, and R_B1 grew only as far as 83 ns at slow, -40 C, 1.08 V. The p1db steps (130 ns) and the onset hold (340 ns) are sized from it. No turn-on path is built, so t_on stays in signoff/pending.
     - ``make tau`` (82.7 ns at slow, -40 C, 1.08 V on the extracted core; tests/test_bias_tau.py); row turn_on at every point (208 to 382 ns, in signoff/pending, doc/notes/turn-on-path.md); ``make settled`` (every step within 0.042 dB of a 1 us hold, doc/settled-compression.txt); the CI wall time in the README (17 min 6 s).
   * - 32
     - Giving the gain back through a lower stage-2 load would take IP1dB to about -25.2 dBm at fast, -40 C, 1.32 V.
     - blocks ip1db if chosen
     - Not taken. R_E alone gives the gain back. The goal of -24 dBm is still missed by 0.3 dB there, because less gain at fast, -40 C costs S21 at slow, 125 C (doc/notes/noise-retune.md).
     - rows ip1db (binding, at least -25 dBm) and ip1db_goal (at least -24 dBm, in signoff/pending) at every point: -24.34 dBm at worst, at fast, -40 C, 1.32 V.
   * - 33
     - An en that turned lna_ref off would restart the reference at every frame, on top of the stage-1 time constant.
     - blocks t_on with lna_ref
     - lna_ref takes no en and runs whenever vdd is up, and the enable's switches ground the mirrors' reference nodes while the references flow on to ground. The enable bench also runs on lna_selfbiased. Turn-on there is still slower than 200 ns, because en's edge lifts lna_ref's outputs from near 0 V to the mirrors' nodes and kicks its gate line (doc/notes/selfbiased-turn-on.md).
     - rows off_current_sb (0.0030 uA at worst), turn_on_sb (346 to 398 ns, in signoff/pending) and turn_off_sb (43.5 ns at worst) at every point, enable_off_sb and enable_sb testbenches, clean-clone CI run of 38785b6.
   * - 34
     - A powerup of lna_selfbiased over the present 1 us would read the reference's start-up as ringing and miss its power.
     - the power row cannot fail, the ring row fails falsely
     - The powerup of lna_selfbiased runs 5 us with its windows in the last 0.2 us and prints t_start_us beside power_mw. Its step grows to 2 ns before the windows and is held near 50 ps in them by an idle tank kicked at 4.8 us; the bench prints the largest step in the window (doc/notes/powerup-five-microseconds.md).
     - rows power_sb at typ (10.49 mW) and stability_sb at every point (0.00007 mV at worst), powerup_sb testbench, clean-clone CI run of 38785b6.
   * - 35
     - A start-up path that never lets go passes every reference row, since it shifts the outputs by about 2 %.
     - the planted fault goes uncaught
     - The start-up injector returns through its own pin, gnd_start, and ref_start reads its current through a 0 V source 1 us after t_start at both ramps. t_start is judged against 100 uA x (T + 273.15)/300.15 x 260 ohm/rsh, with rsh measured in the deck at the corner and the run's temperature.
     - row startup at every point and its planted fault tests/cases/startup_stuck.patch (the sense transistor's gate on gnd_start in the schematic and the layout), caught at all 12 points with 66,207 to 289,436 nA through gnd_start in the clean-clone CI run of 38785b6; row ref_start at every point.

Review of the on-chip reference, before it was drawn
----------------------------------------------------

The plan's section on the on-chip reference, with its ports, its first circuit and its CI budget, was reviewed by a reader who had only the specification and that plan, and who built the cell from the plan's device table in decks of its own with the kit's models. Each mirror's reference branch was a stand-in of one diode-connected npn13G2 with its base or emitter resistor. Its findings are numbered on from the last review. Unless another run is named, the figures in the last column come from the clean-clone CI run of 38785b6, on the extracted core with lna_ref drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 36
     - The start-up sensed node a, which leakage through the off PMOS already lifts to 0.31 to 0.52 V in the zero state, so the injector never fired in 5 of 7 start-up runs (tt, 27 C, 1.2 V after a 1 ns ramp: 364 us to start), and at ss, -40 C it let go at 12 % of the final current, leaving a 4 uA tail to slew the gate line for about 3 us.
     - blocks ref_start
     - The first cut's own start-up runs had shown the same fault. The sense now compares a copy of the cell current (mpc into mnc) with the weak pull-up, and the loop amplifier's tail is 40 uA.
     - row ref_start at every point (0.67 to 1.23 us over the 12 points) and row startup (at most 0.20 nA).
   * - 37
     - Both outputs cannot sit within 1 % of the expected current: the npn13G2's ideality drifts with temperature (nf 1.018, tnf 150 ppm/K, delta VBE about 1.5 % over PTAT at 125 C), and the 2 um output PMOS lose about 1.2 % per 100 mV over the mirrors' 0.67 to 0.94 V.
     - blocks ref_start
     - 6 % of the PTAT resistor is rsil, whose +3100 ppm/K cancels the ideality drift; the outputs are 800/4 um, the core PMOS drains sit between the two outputs' voltages behind rsa and rsb, and out1 is 1 % narrower. The expected current takes rppd's sheet resistance at the run's temperature, measured in the deck (doc/notes/reference-first-cut.md). The reviewer's other fix, nf(T) in the expected current and a 5 % window, was not taken, so the 1 % window stands.
     - row ref_start at every point; ptat_error at every corner (at most 2.25 %).
   * - 38
     - supply_change with the output held at 0.92 V misses 3 % at 125 C (4.1 to 4.5 % at every process), though at the mirrors' real hot pin of 0.67 V it is 0.14 %.
     - blocks the row at fast
     - Three attempts at the output devices (doc/notes/reference-first-cut.md): 800/4 um gives 3.71 %, and 1600/4 um meets the row at 1.39 % but breaks the start-up after a slow ramp at -40 C. The reviewer's fix, holding the output at each corner's own pin voltage, would change the row's condition and was not taken. The row stands in signoff/pending.
     - row supply_change at every corner (3.706 % at fast, in signoff/pending).
   * - 39
     - With 10 % area sigma per npn13G2, the two-device group sets a current sigma near 3.5 %. Nominal 111.5 uA at fast leaves about one sigma to 115 uA (2 to 4 of 20 of the reviewer's own samples above it at ff, 27 C), and S21 at slow, 125 C, 1.08 V reaches 15 dB at 4.4 % below the nominal reference, about 1.25 sigma.
     - costs margin
     - None yet. The rows take mismatch at typical only, where the 20 samples of the drawn cell lie at 88.5 to 114.4 uA, 0.6 uA inside the 115 uA limit at worst. Larger groups (8 and 64 devices, about 1.8 % sigma) and a larger input pair are the fix, and cost area and start-up time that were not worked through here.
     - rows ref_mismatch_1 and ref_mismatch_2 (20 samples at typ) and s21_sb at every point (15.10 dB at slow, 125 C, 1.08 V).
   * - 40
     - At the powerup bench's 50 ps step, a 104 us ref_start with two whole LNAs would cost about 38 CPU-minutes a point.
     - blocks the CI budget if so run
     - ref_start steps at up to 100 ns with gear integration and takes 13 s a point. A related fault was real: with lna_ref extracted, each of its 448 MOS fingers was a device, and ref_start and enable_sb ran past 5 minutes. The benches now take the extraction with each device's fingers merged (doc/notes/extracted-reference-fingers.md), p1db, onset, tone and powerup use KLU, and the off currents have a bench of their own so that the wrong-phase fault reruns no transient (doc/notes/ci-time-selfbiased.md).
     - the CI wall and CPU time in the README.

Found after the release
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 41
     - A package ground path between gnd and the ports' ground couples output to input; ngspice silently shorts a subcircuit pin named gnd.
     - datasheet gap
     - Supply and ground and the gnd pin row state both.
     - test_datasheet.py's two ground tests.
