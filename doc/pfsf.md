# PFSF network of the input stage

The input stage is a common-emitter array of five npn13G2 (Nx = 10) at 2.5 mA. A series branch of C_FB, R_FB and L_FB runs from the base (b1) to the collector (c1). Below its series resonance f_ser the branch is capacitive, at f_ser it is the resistance R_FB alone, and above f_ser it is inductive. The inductive branch resonates in parallel with the device's C_mu at f_par = 8.7 GHz, where it cancels the intrinsic feedback. The method is that of Gerlich, *Fully Monolithically Integrated X-Band Amplifiers with Frequency Selective Feedback* (doctoral thesis, 2016), section 3.3. Its equation 3.48 prints C_FB with w_ser unsquared; the values here use C_FB = 1/(w_ser^2 L_FB), which follows from its equation 3.36.

## Device values at bias

`make pfsf` runs the sweeps of the input stage at the typical, slow and fast corners and writes doc/pfsf-sweep.txt. The values below are read from that file. The sweeps run on the schematic netlist with the wire and bottom-plate loads of the first extraction (sweeps/wire_loads.txt).

| corner | C_mu | g_m | r_pi |
|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 92.8 fF | 88.0 mS | 9.3 kohm |
| slow (wcs, 1.08 V, -40 C) | 101.0 fF | 87.0 mS | 9.9 kohm |
| fast (bcs, 1.32 V, 125 C) | 85.3 fF | 88.9 mS | 10.1 kohm |

C_mu is taken from -Im(Y12)/w of the biased array at 1 GHz, so it holds CJC, CJEP and CBCO of the five devices and the 1 fF of wiring between b1 and c1. g_m is Re(Y21) at 1 GHz and r_pi is 1/Re(Y11) at 0.1 GHz. The mirror biases the array through chokes, so R_B1 does not load the measurement, and the collector is fed through R_C1 as in the core, so the array sits at its own V_CE (near 0 V of V_CB at typ). That raised C_mu by 3 % over the figure without the feed.

## Unstable band of the bare stage

With the PFSF branch open and the coils and the 1.62 kohm ballast in place, the real part at b1 is negative from 2.27 to 10.3 GHz at typ, 2.14 to 9.8 GHz at slow and 2.40 to 10.6 GHz at fast. The input view loads c1 with L_C1 from its decoupled supply end behind R_C1. The output view drives the base from 50 ohm through L_B and feeds the collector through a choke, and its real part at c1 stays positive at every corner. The lowest band edge, 2.14 GHz at slow, bounds f_ser. A larger ballast loads b1 less below the band, so the edge falls as R_B1 grows (2.73 GHz behind the released 540 ohm).

## Values

| part | value | reason |
|---|---|---|
| f_ser | 1.6 GHz | a factor of 1.34 below 2.14 GHz, where the bare stage first turns negative; as high as that allows, because C_FB, Miller-multiplied through R_C1, sets the stage-1 bias time constant |
| f_par | 8.7 GHz | the band centre, where C_mu is neutralised |
| L_FB | 3.73 nH coil, 17.0 ohm series | 1/(C_mu (w_par^2 - w_ser^2)) with C_mu = 92.8 fF at typ |
| C_FB | 2.7 pF, two cap_cmim of 30 um x 30 um | 1/(w_ser^2 L_FB) is 2.65 pF; 30 um is the largest plate that Magic's generator draws without slotted top metal, and 2.7 pF puts f_ser at 1.59 GHz |
| R_FB | 31.9 ohm, rppd 10 um x 0.96 um | with the coil's own 17.0 ohm, damps f_ser and sets the input's real part; halved from the released 56 ohm for its noise (doc/notes/noise-retune.md) |

R_FB, C_in, C_12, C_M and the coils L_B, L_C1 and L_C2 come from `make tune` (sweeps/tune.py), a Nelder-Mead search over the sp and nf benches at the worst points of each row: typical, slow at both temperature ends, fast, and fast at -40 C at both supply ends. It maximises the least margin to S21 of 15.5 dB, S11 of -9 dB, NF of 2.7 dB (1.8 dB at typical), an input P1dB of -24 dBm at fast, -40 C, 1.32 V taken from the gain there, and mu of 1.05 above 1 GHz. The values drawn come from a search of 105 evaluations that started from the retuned R_B1, R_FB and R_E (doc/notes/noise-retune.md). Its record is doc/tune.txt, and the schematic takes C_in and C_M rounded to whole microns. `make pfsf` confirms the real part at b1 positive from 0.1 to 8 GHz with the branch closed, at least 16.3 ohm at typ, 9.5 ohm at slow and 24.2 ohm at fast, with the wire loads of the retuned core's extraction.

At f_par the branch presents Z_par = L_FB C_FB / (R_FB C_mu (C_FB + C_mu)), about 0.80 kohm at typ with R_FB = 48.9 ohm including the coil, across the intrinsic feedback path. With the same L_FB and C_FB, f_par moves to 8.35 GHz at slow and 9.06 GHz at fast, because C_mu changes by -8 to +9 %.

On the released core the 540 ohm ballast also damped the input below the band, so the amplifier was stable with 50 ohm terminations even with R_FB ten times too large, in a hand run on the schematic; that run was not repeated on the retuned core. A C_FB a decade too small puts f_ser near 15 GHz, so the branch stays capacitive through the band and adds to C_mu, and drives mu to -1.4 to -1.5 at every tuning point in a hand run on the schematic of the retuned core, which is the planted fault.
