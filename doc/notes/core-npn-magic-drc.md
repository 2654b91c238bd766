# Magic's rules on the kit's npn13G2

The npn13G2 PCell (Nx = 10) shows 32 errors under Magic's full rules when read with `gds readonly true`: ContBar spacing and metal enclosure (CntB.b, CntB.h1) at its collector bars, and tie extension (LU.d) on its uncontacted substrate ring. Nx = 2 shows 8 and Nx = 1 shows 6. The kit's KLayout deck, which the sign-off runs, passes the same cells.

A substrate tie laid over the ring would give the ring contacts, but the kit's LU.d1 then measures the whole ring from them. The ties are placed 0.7 um clear of the ring instead.

Fix: layout/drc.tcl counts every error in the top cell, subtracts the placed kit cells' own counts and fails on any that remain. It prints the kit cells' counts, so a change in them shows.
