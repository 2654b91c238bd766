# The C_FB fault's layout shorted the supply

The first CI run after the collector feeds failed its faults check. Under the planted C_FB fault (plates of 3 um for 30 um), `signoff extract` refused the patched layout with vdd shorted to gnd, vc1 and vc2, so the mu row gave no value at any point instead of failing.

The cause was the layout script. It placed the C_V column against the right end of the ground bus, and the bus ended where the top row (C_FB, C_in, Q1, C_12, Q2, C_M) ended. The small C_FB shortened that row by about 58 um, so the C_V column slid left over C_U and the vdd spine. The design's own layout was unaffected, which is why DRC and LVS passed on it.

The bus now ends at least 20 um plus one C_V column right of C_U, so the feed resistors and C_V keep their room whatever the row above them measures. The design's own layout is unchanged by this (same size, same extracted netlist). Under the C_FB fault the patched core now extracts, and a hand run of the sp bench at typ on it gives mu down to -1.47, so the mu row can catch the fault again.
