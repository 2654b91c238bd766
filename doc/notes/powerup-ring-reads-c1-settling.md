# The powerup ring reads the bias settling at c1

With the collector feeds in place, ring_mv of the powerup bench rose from 3.7e-9 mV at worst (the last sign-off before the change) to between 3e-5 and 0.037 mV over the 12 points of `signoff sim signoff/lna.toml powerup` at each corner on the extracted core. The largest is slow, -40 C, 1.32 V. It is still far under the stability row's 1 mV.

The powerup deck was run by hand at that point with rfout, the on-chip vdd and c1 written out. rfout and vdd are flat to 0.03 uV over 0.9 to 1 us. c1 moves in one direction only, from 1.02900 V at 500 ns to 1.03104 V at 1 us, and its change shrinks by a factor of 3.7 every 100 ns (1490, 401, 108, 29 and 7.8 uV peak-to-peak in the five 100 ns windows from 0.5 to 1 us). That is an exponential with a time constant near 76 ns with no oscillation in it.

The cause is the bias network's settling, which the plan expected to take several hundred nanoseconds. Before the change, c1 sat on the supply through L_C1, so a drifting I_C1 did not move it. It now sits I_C1 R_C1 below the supply, so the last microamps of the stage current's settling show at c1. Nothing was changed. The row's 0.8 to 1 us window still separates a ring from a settled amplifier by three orders of magnitude.
