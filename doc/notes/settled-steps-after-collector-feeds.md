# Compression steps too short after the collector feeds

With the collector feeds in place and the p1db bench unchanged (steps of 60 ns, each fitted over its last 30 ns), the first `make settled` on the extracted core found two of the 12 points out of its 0.1 dB tolerance. The compression step's gain lay below a 1 us hold at the same power by 0.108 dB at slow, -40 C, 1.08 V and by 0.119 dB at slow, -40 C, 1.32 V. The other points were within 0.098 dB, and before the change every point was within 0.004 dB. The post's own drift check (0.05 dB between the halves of the fit window) passed at every point, because the gain moved slowly across the whole step rather than within its last 30 ns.

The hold at slow, -40 C, 1.32 V and -21 dBm shows the cause. Switched on from zero, the gain rises from 17.50 dB in the first 15 ns to 18.12 dB at 60 ns, 18.30 dB at 120 ns and 18.42 dB from 300 ns on. Its last part settles with a time constant near 70 ns, where the bench's steps were sized for 25 to 40 ns (fast, 125 C, before the change). The feeds leave Q1 forward biased by about 46 mV at -40 C and 1.08 V, and the likely mechanism is that the trough of the swing reaches saturation near compression, so that the stage's mean currents shift with the drive. That mechanism was not isolated in a run of its own. A 1 dB step moves that shift by a fraction only, which is why the steps were within 0.12 dB, but a 30 ns fit after 30 ns of settling no longer reached the tolerance. The figures erred low, so the ip1db row was conservative there. The soa_margin row would have read high by the same amount, where it is a lower bound over 11 dB anyway.

The steps now last 120 ns and are fitted over their last 40 ns. A hand run of the p1db bench at slow, -40 C, 1.32 V on the extracted core then put the compression step 0.043 dB below the hold, and moved the point's IP1dB from -21.52 to -21.20 dBm. The transient is twice as long (2.64 us), and the bench's time limit went from 10 to 20 minutes.
