# PFSF network of the input stage

The input stage is a common-emitter array of five npn13G2 (Nx = 10) at 2.5 mA. A series branch of C_FB, R_FB and L_FB runs from the base (b1) to the collector (c1). Below its series resonance f_ser the branch is capacitive, at f_ser it is the resistance R_FB alone, and above f_ser it is inductive. The inductive branch resonates in parallel with the device's C_mu at f_par = 8.7 GHz, where it cancels the intrinsic feedback. The method is that of Gerlich, *Fully Monolithically Integrated X-Band Amplifiers with Frequency Selective Feedback* (doctoral thesis, 2016), section 3.3. Its equation 3.48 prints C_FB with w_ser unsquared; the values here use C_FB = 1/(w_ser^2 L_FB), which follows from its equation 3.36.

## Device values at bias

`make pfsf` runs the sweeps of the input stage at the typical, slow and fast corners and writes doc/pfsf-sweep.txt. The values below are read from that file, from the schematic netlist.

| corner | C_mu | g_m | r_pi |
|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 93.9 fF | 88.0 mS | 9.5 kohm |
| slow (wcs, 1.08 V, -40 C) | 102.6 fF | 86.4 mS | 10.0 kohm |
| fast (bcs, 1.32 V, 125 C) | 85.7 fF | 93.8 mS | 11.6 kohm |

C_mu is taken from -Im(Y12)/w of the biased array at 1 GHz, so it holds CJC, CJEP and CBCO of the five devices and the 5 fF wire load estimated between b1 and c1. g_m is Re(Y21) at 1 GHz and r_pi is 1/Re(Y11) at 0.1 GHz. The mirror biases the array through chokes, so R_B1 does not load the measurement.

## Unstable band of the bare stage

With the PFSF branch open and the coils in place, the real part at b1 is negative from 0.83 to 11.5 GHz at typ, 0.77 to 11.0 GHz at slow and 0.87 to 12.1 GHz at fast. The input view loads c1 with L_C1 alone. The output view drives the base from 50 ohm through L_B and feeds the collector through a choke, and its real part at c1 stays positive at every corner. The lowest band edge, 0.77 GHz at slow, sets f_ser.

## Values

| part | value | reason |
|---|---|---|
| f_ser | 0.70 GHz | below 0.77 GHz, where the bare stage first turns negative |
| f_par | 8.7 GHz | the band centre, where C_mu is neutralised |
| L_FB | 3.59 nH coil, 16.4 ohm series | 1/(C_mu (w_par^2 - w_ser^2)) with C_mu = 93.9 fF at typ |
| C_FB | 14.4 pF, four cap_cmim of 49 um x 49 um | 1/(w_ser^2 L_FB) |
| R_FB | 61.5 ohm, rppd 10 um x 2.1 um | with the coil's own 16.4 ohm, damps f_ser and sets the input's real part |

R_FB and the coils of the whole amplifier were chosen together in a numerical search over the S-parameters of the three corners (mu, S21, S11 and S22). The search itself is not kept in the project. Its result is checked by the sp bench at every point of the specification and by `make pfsf`, whose closed-loop sweep shows the real part at b1 positive from 0.1 to 8 GHz, at least 19.0 ohm at typ, 11.5 ohm at slow and 27.6 ohm at fast.

At f_par the branch presents Z_par = L_FB C_FB / (R_FB C_mu (C_FB + C_mu)), about 0.49 kohm with R_FB = 77.9 ohm, across the intrinsic feedback path. With the same L_FB and C_FB, f_par moves to 8.33 GHz at slow and 9.11 GHz at fast, because C_mu changes by -9 to +9 %.

Note that the placement of f_ser below the band is not what keeps the amplifier stable at these values. With C_FB cut to one plate (3.6 pF, f_ser near 1.4 GHz) the hand-run S-parameters still showed mu above 1 at all three corners, because R_FB is large. A C_FB a decade too small (f_ser near 7 GHz) drives mu below zero near 3.5 GHz, which is the planted fault.
