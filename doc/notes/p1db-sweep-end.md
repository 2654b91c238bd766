# Compression at the end of the sweep at fast, 125 C and 1.32 V

At the fast corner, 125 C and 1.32 V, the PTAT bias gives 3.5 mA and 8.1 mA. With the first PFSF values (L_FB 3.44 nH, C_FB 15 pF) the gain had fallen by only 0.96 dB at -15 dBm, the last step of the p1db sweep, so no P1dB was printed there and the ip1db row was not measured at that point.

After L_FB and C_FB were recomputed from the measured C_mu (3.59 nH, 14.4 pF), the same point compresses at -15.06 dBm, inside the sweep by 0.06 dB. That margin is small, and a later change that lifts P1dB there will leave the point unmeasured again. The sweep ends at -15 dBm to keep Q2 away from breakdown, and vce_peak_v is taken at the compression step, so extending the sweep is the likely remedy. It has not been tried.
