# CI over its time with the enable

The first clean-clone `.ci/run` with the enable drawn (commit 9669f71, 8 cores) took 31 min 58 s wall and 152 CPU-minutes, against 30 minutes and 150 CPU-minutes. The release's last run had taken 15 min 38 s and 93 CPU-minutes.

Two things grew. The enable bench itself runs at 12 points, and its planted fault reruns it at all 12 again. And every transient now carries the enable's four MOS devices, which add a third to the CPU time of a long transient: the p1db bench at typ, 1.2 V, 27 C took 475 s of CPU on the extracted core against 357 s with the four MOS lines deleted from the same netlist (one hand run each, with nothing else heavy running). The p1db bench takes most of the CI's CPU: its 12 runs took 4,992 s of the 107 CPU-minutes of the clean-clone run of 52323fc, summed from the times of their run folders.

The p1db sweep now starts at -26 dBm instead of -30 dBm, one step below the -25 dBm of the compression and breakdown rows, so every point that a row can judge is still swept. It is 18 steps of 120 ns (2.16 us) instead of 22 (2.64 us). At typ, 1.2 V, 27 C, slow, -40 C, 1.08 V and fast, -40 C, 1.32 V (the worst IP1dB and the only point that reaches breakdown) `signoff sim signoff/lna.toml p1db` gave the same ip1db_dbm, pin_bv_dbm and soa_margin_db as the 22-step sweep within 0.0006 dB, and no step failed the post's drift check. The enable bench runs its transients at 10 ps steps, which move t_on by 3 ns and t_off by 0.04 ns against 5 ps at slow, -40 C, 1.08 V for two thirds of the time.

## After the noise retune

The first clean-clone `.ci/run` after the noise retune (commit 2c503e9, 8 cores) took 25 min 26 s wall and 150.6 CPU-minutes (8,880 s user, 158 s system), over the 150 CPU-minute budget. The onset bench added 891 s over its 12 runs, and the p1db runs grew from 4,992 to 6,637 s, though their record grew only from 2.16 to 2.34 us with the 130 ns steps of the retuned time constant. The p1db bench run alone at three points at once takes 340 s for 1.95 us, so eight runs at once on this machine cost about 40 % more CPU time each than three.

The p1db sweep now takes 2 dB steps above -16 dBm (-14, -12 and -10 dBm), where every point is already past compression and only the breakdown crossing is taken: 15 steps of 130 ns, 1.95 us. At fast, -40 C, 1.32 V (the least input P1dB and the least breakdown power), at fast, 125 C, 1.32 V and at slow, -40 C, 1.08 V, `signoff sim signoff/lna.toml p1db` gave the same ip1db_dbm as the 18-step sweep to 0.001 dB and the same pin_bv_dbm where it is reached in 1 dB steps (-17.568 dBm). At fast, 125 C, 1.32 V the crossing between the 2 dB steps reads -10.15 dBm against -10.05 dBm, 0.1 dB lower and so on the safe side. doc/settled-compression.txt was made with the 18-step sweep; its compression steps lie below -16 dBm at every point, where the two sweeps are the same.

The next clean-clone runs, of bc24f01 and of 85be992 (the same code with new records and documents), took 17 min 6 s and 106 CPU-minutes, and 21 min 22 s and 129 CPU-minutes, with identical figures. The p1db runs took 4,300 s in the first of them. The CPU time of one run on this machine thus moves by a fifth or more with the machine's own load, which the first run after the retune may also have met.
