# Q1's base floated up in avalanche under a large tone

At fast, 125 C and 1.32 V, a -15 dBm tone held for 1 us raised the gain from 19.34 dB in the first 10 ns to 19.97 dB at 100 ns and 20.49 dB at 1 us. The bias of the -40 dBm reference tone settles within a few nanoseconds, so only large signals moved it. Over the hold, b1 rose from 0.662 to 0.678 V while the decoupled reference node went from 0.672 to 0.674 V. b1 ended above the reference node, so Q1's mean base current had reversed: c1 peaks near 2.1 V, Q1 avalanches, and its holes leave through the base. Behind the 2.1 kohm ballast R_B1, plus the reference node's own impedance, the reversed current lifted b1 by about 4 mV, slowly, because avalanche makes the base's DC conductance partly negative against the 16 pF of C_FB and C_in. A 30 ns step of the p1db bench therefore read the gain of a bias that had not settled.

Fix: R_B1 is now 540 ohm (rppd 2 um x 3.9 um) and the reference carries 13.5 kohm in its base lead, still 25 times R_B1. In the same 1 us hold the gain settles to 19.56 dB within 100 ns and stays there to 1 us, and b1 stays 0.3 mV below the reference node, so Q1's base current no longer reverses at -15 dBm. A 1.08 kohm ballast settled to 19.87 dB only after about 200 ns, and was not taken. The lower ballast loads b1 and costs about 0.35 dB of NF (1.75 to 2.09 dB at typical, 2.55 to 2.90 dB at slow, 125 C, 1.08 V), and about 0.3 dB of S21.

These were hand runs of a 1 us hold deck on the schematic netlist before the MIM plate loads were added. `make settled` records the same comparison for the finished circuit.
