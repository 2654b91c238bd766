# High-current paths of the core over their current rating

The first runs of `make em` held the core's high-current paths to the ratings of the SG13G2 Process Specification (section 2.8 for rppd, section 2.15 for metal, contacts and vias, each for 11 years at 105 C) at the DC operating point of fast, 125 C, 1.32 V on the extracted core, where I_C1 is 3.38 mA, I_C2 8.03 mA and the supply current 11.68 mA. R_C1, R_C2, R_E and their contacts were well inside (ratio 0.46 at most, with 29 contacts an end on R_C1 and 58 on R_C2), and so were both feed via stacks, both collector straps, Q1's emitter spine and the vdd line. These paths were over:

| path | as drawn | current | ratio |
|---|---|---|---|
| Q2 collector line of each device, at its end | 0.44 um of Metal1 (the kit's) | 1.34 mA | 3.04 |
| Q1 collector line of each device, at its end | 0.44 um of Metal1 (the kit's) | 0.68 mA | 1.54 |
| Q2 collector bar of each device | 0.94 um of Metal1 | 1.34 mA | 1.42 |
| Q2 emitter spine | 3 um of Metal4 | 8.16 mA | 1.36 |
| Q2 emitter bar to R_E, beside the spine | 2 um of Metal1 | 4.08 mA | 2.04 |
| gnd bus, taken as fed from one end | 4 um of Metal5 | 11.68 mA | 1.46 |

Inside each npn13G2 array the kit draws the collector as a single 0.44 um line of Metal1 that gathers all ten emitter fingers' current toward its end, where the core's bar met it. The first run missed the two line rows, because its cut across the line also counted a Metal5 ground rail that crosses the device, so the cross-sections now name the layers that carry each path. The two line ratios above are the currents over the kit line's 0.44 mA. The emitter spine and the bar to the four R_E were each drawn on one layer, and the ground bus on Metal5 alone.

## Fix

Each path was widened or doubled in place, with nothing moved:
- the collector line of every array and its bar to the strap are widened on Metal1, away from the emitter, to 2 um. A first try doubled the line on Metal2 instead, which put 23 fF between c2 and e2 and 25 fF on c1, because Metal2 there runs 0.25 um from the kit's emitter plate. The Metal1 widening adds 10 fF to c1 and 8 fF to c2, mostly to ground.
- both emitter spines run on Metal3 under Metal4, joined at every device's emitter stripe. Q2's spine goes down to the R_E bar on both layers.
- the R_E bar carries Metal2 to Metal4 over the four heads, joined by vias over its length.
- the bottom ground bus is doubled on Metal4. Its Via4 stay 1 um inside the lower edge, because C_U and C_V1 hang from it and Via4 must keep 0.81 um from a MIM.

After the fix `make em` gives no path over its rating. The highest ratios are 0.76 (Q2 collector strap), 0.73 (gnd bus), 0.68 (Q2 emitter spine) and 0.67 (Q2 collector line). `make core` stays clean in Magic's DRC and matches in LVS, the kit's KLayout decks (ihp-sg13g2.drc twice and sg13g2_maximal.drc, in the modes that the sign-off uses) report no error, and the core keeps its size.

The new metal moves the amplifier a little. The sp bench at typ, run by hand on the extracted core before and after, gives S21 20.57 and 20.43 dB, S11 -15.40 and -15.85 dB, S22 -12.03 and -11.69 dB, and the same least mu (1.0078). The two-tone bench at typ (tones 200 MHz apart) gives IIP3 -13.68 and -13.72 dBm on the transistors. The sign-off has not been rerun on the new core.

The table judges the 105 C ratings, since the document gives none at 125 C. It also holds the quiescent point with no input, and a large input raises the stages' mean currents.
