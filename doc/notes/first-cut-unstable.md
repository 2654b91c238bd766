# First cut unstable from 5 to 9 GHz

The first sizes (L_B 2 nH, L_C1 1.5 nH, C_12 0.94 pF, R_F 590 ohm, R_FB 33 ohm) gave mu below zero from about 5 to 9 GHz at all three corners, with the S21 peak at 5.8 GHz. Between f_ser and f_par the PFSF branch and C_mu together feed back inductively, and the stage-1 collector tank, pulled down by the interstage capacitor and the stage-2 input, was capacitive over most of that range. An inductive feedback into a capacitive load gives a negative input resistance. The weak stage-2 shunt feedback added its own loop gain.

Fix: the stage-1 tank and the match were retuned so that the collector load stays inductive up to f_par (L_C1 1.3 nH, C_12 0.31 pF), R_F was cut to 200 ohm, R_FB raised to 61.5 ohm and L_B cut to 0.5 nH with C_in at 1.75 pF. mu is now above 1 from 0.1 to 40 GHz at every point, and its least value sits at 0.1 GHz, where the input is almost lossless.
