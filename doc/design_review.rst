Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and who worked concrete cases by hand from the kit's VBIC card. The table keeps each finding in the project's terms, with the case that showed it, its severity, the fix, and the test or run that now covers it. Figures in the last column are from the schematic, from one whole ``signoff run signoff/lna.toml`` unless another run is named.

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
     - Q1 is 50 emitters. C_mu is taken from the biased array's Y12, so it holds CJC, CJEP, CBCO and the b1 to c1 wire load (93.9 fF at typ), and L_FB and C_FB are computed from it.
     - ``make pfsf`` (doc/pfsf-sweep.txt: C_mu at each corner, f_par 8.70 GHz at typ); rows s21 and s11; the planted C_FB fault, caught by the mu row.
   * - 2
     - f_ser inside the unstable band: with f_ser at 2.5 GHz and R_FB of 10 ohm, Z_in = -0.4 - j289 ohm at 0.65 GHz and mu < 1.
     - blocks mu
     - The bare stage's negative band is found by simulation at each corner (from 0.77 GHz at slow), f_ser is 0.70 GHz, and R_FB (61.5 ohm plus 16.4 ohm of L_FB) keeps Re Z(b1) positive from 0.1 to 8 GHz.
     - ``make pfsf`` (bare-stage sweep open and closed, least Re Z(b1) 11.5 ohm at slow); row mu at every point.
   * - 3
     - Ceiling on the input's real part: with C_pi of 349 fF, Re Z_in is at most 27 ohm plus coil loss, and S11 reaches only -10.1 dB at typ and -8.7 dB at slow.
     - costs S11 margin
     - Q1 of 50 emitters. C_P at rfin is not needed at this cut and is not fitted.
     - row s11 at every point (worst -13.0 dB at slow, 125 C, 1.08 V).
   * - 4
     - IP1dB at fast and -40 C: by the v_pi rule, -25.9 dBm, because PTAT bias lowers V_T and I_C2 together at cold.
     - blocks ip1db
     - I_C2 is 6 mA with Q2 at 100 uA per emitter.
     - row ip1db at every point, and p1db prints op1db_dbm. Worst -21.19 dBm at typ, -40 C, 1.32 V. At fast, 125 C, 1.32 V compression falls at -15.06 dBm, 0.06 dB inside the sweep.
   * - 5
     - Breakdown under swing: open-base breakdown is 1.59 V at tt, 27 C and 1.38 V at bcs, 125 C, and a stage-1 voltage gain of 18 swings c1 to 1.75 V at 1.32 V and 125 C.
     - costs margin
     - R_B2 is 584 ohm. The sweep ends at -15 dBm. Peak V_CE is printed at the compression step.
     - vce_peak_v from p1db and powerup at every point. At the compression step it reaches 2.04 V at fast, 125 C, 1.32 V, above the open-base figure. No row judges it against the card's breakdown with the real base resistance yet, and it is listed in signoff/pending.
   * - 6
     - Supply tank rings at power-up: 20 to 200 pF of undamped decoupling behind 1 nH and 0.5 ohm peaks vdd at 1.71 to 2.07 V, and a ring judged only at rfout is attenuated.
     - costs margin
     - 20 pF of cap_cmim with 6.7 ohm of rppd in series, beside 2 pF undamped. ring_mv is the largest of rfout, on-chip vdd and c1.
     - row stability at every point; powerup prints vdd_peak_v (1.196 V at typ).
   * - 7
     - Power read before the bias settles: over 90 to 100 ns it reads about 6 mW instead of 9.3 mW.
     - blocks the power rows
     - powerup runs 1 us, averages power over 0.9 to 1 us and ringing over 0.8 to 1 us.
     - rows power and power_mismatch (10.46 mW at typ, 11.47 mW worst of 20 samples); ic1_ma and ic2_ma printed.
   * - 8
     - Stage-2 gain at low density: at 25 uA per emitter Q2 needs 200 emitters with C_mu2 of 357 fF, and its maximum stable gain is about 5 dB.
     - blocks S21 at slow
     - Q2 is 60 emitters at 100 uA each.
     - row s21 at every point (worst 17.33 dB at slow, 125 C, 1.08 V).
   * - 9
     - Stepped-power run too long: 31 steps of 30 ns take 2.4 to 4 minutes each, twelve times.
     - costs CI time
     - A -40 dBm reference step, then -30 to -15 dBm in 1 dB steps, 510 ns in all with a 4 ps step limit.
     - One typical p1db run took 15 s (``signoff sim signoff/lna.toml p1db --corner typ --at vdd=1.2 --at temp=27``); the bench's minutes is 3.
   * - 10
     - Mirror ratio depends on beta: both base currents come from iref, so I_C is low by 3.8 % in stage 1 and 6.1 % in stage 2.
     - cosmetic
     - 10.4 ohm in the mirror-1 reference emitter and 558 ohm (60 times R_E, raised) in the mirror-2 reference emitter set the ratios up.
     - ic1_ma and ic2_ma from powerup: 2.50 mA and 6.02 mA at typ, against 2.5 mA and 6.0 mA planned.

The reviews also found the following sound, and nothing here has changed them: DC headroom at slow, 1.08 V and -40 C; mismatch power; NF by hand; coil self-resonance; the CPU budget of CI.
