# Magic's DRC count went negative with the enable's MOS cells

The first build with the inverter and the two reference switches printed "DRC failed: -8 errors in the drawn core". layout/drc.tcl subtracted every kit cell's own error count from the top cell's count, on the premise that a kit cell's errors persist wherever it is placed. That holds for the npn13G2 cells. The kit's nmos and pmos PCells, checked alone, count two errors each. The nmos cells report LU.b and the pmos LU.a, because a cell alone holds no tap, and the 0.5 um nmos also reports M1.d, because its contact columns are under Metal1's minimum area. In the core the ptap1 and ntap1 beside them and the Metal1 ears over their columns clear these errors, so the top cell's count held none of them, and subtracting them left -8.

Fix: only the npn13G2 cells' errors are subtracted. The other kit cells' counts are printed as errors of the cell alone, and any of them that remain in the core stay in the top cell's count and fail the check.
