# Estimated wire loads were low by a factor of 2 to 7

The first schematic carried 10 fF on b1 and b2 and 15 fF on c1 and c2. The first extraction of the drawn core gave 70, 30, 34 and 37 fF, with 29 fF on e2 and about 10 fF on out, because the MIM top plates are reached on TopMetal2 over feed lines that span both arrays. With those loads and the MIM bottom plates, S11 at slow, 125 C, 1.08 V fell from -13.0 to -8.3 dB and S21 there to 16.4 dB.

Fix: the loads of the first extraction went into the schematic (now kept for the sweeps in sweeps/wire_loads.txt), and `make tune` searched R_FB, C_in, C_12, C_M and the coils again over the worst points of each row. doc/tune.txt has the result.
