# Retune after the collector feeds

The collector feed resistors (R_C1 130 ohm, R_C2 30 ohm, each end decoupled by 5.4 pF) went into the schematic with every other value as it was. `python3 -m sweeps.tune --check` (the schematic with the wire loads of sweeps/wire_loads.txt, at the five points of the tuning search) then gave a least margin of -0.45, against +0.76 before:

| point | S21 before | S21 with the feeds | S11 before | S11 with the feeds |
|---|---|---|---|---|
| typ | 20.40 dB | 19.92 dB | -14.89 dB | -13.43 dB |
| slow, 125 C, 1.08 V | 17.26 dB | 16.05 dB | -10.76 dB | -9.62 dB |
| fast, -40 C, 1.08 V | 22.24 dB | 21.96 dB | -19.26 dB | -18.40 dB |

Every figure still met the specification's limits, but S21 at slow and hot fell under the search's 16.5 dB target and S11 there under its -10 dB target.

There are two causes. Q1 now sits at V_CB near 0 V, so its C_mu rose from 89.9 to 92.9 fF at typ (`make pfsf`), which moved the PFSF parallel resonance down. Both coils' supply ends also moved from the shared vdd, 4.4 - j3.2 ohm at 8.7 GHz behind the bond wire, to their own 5.4 pF MIMs with the feed resistors across them, 0.09 - j3.39 ohm by hand (ideal MIM, R_C1 of 130 ohm), which detunes both tanks and the output L-match.

L_FB was recomputed from the new C_mu (3.66 nH for f_par at 8.7 GHz, f_ser at 1.13 GHz with the drawn 5.4 pF of C_FB), and the search was run again from the values of the moment (`python3 -m sweeps.tune --evaluations 90`, doc/tune.txt). It moved L_C2 from 1.62 to 1.13 nH and C_M from 38 to 46.5 um, and the least margin came back to +0.30. The drawn values are the search's, rounded to whole-micron MIM sides (C_in 48 um, C_12 16 um, C_M 46 um), which gives +0.23.
