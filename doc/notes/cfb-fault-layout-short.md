# C_FB fault layout shorted fbm to the supply

## Failure

In the first clean-clone `.ci/run` after the noise retune, the planted fault tests/cases/cfb_decimal.patch was reported as not caught: the sp bench stopped on its operating-point check at all 12 points, so the mu row gave no value. The patch draws C_FB with 3 um plates instead of 30 um. The layout script places the decoupling and the vdd line from the C_FB block's edges, and with the block shrunk from two 30 um plates to one 3 x 6 um plate they moved onto the fbm wiring. `signoff extract` of the faulted layout reported fbm and dm merged into vdd (22 nets against 23), so the supply fed Q1's base network and both stage currents left their range.

The patch also applied with fuzz, because the retune changed the lines around it (C_in's side and the plate count).

## Fix

The patch keeps the 30 um block's footprint: the block size is taken for 30 um plates, the small plate sits at the block's centre, and the block's bottom-plate metal is drawn in full, as for the C_12 fault. With it, LVS of the faulted layout matches, the core keeps its size (269.3 x 266.0 um), and the sp bench at typ gives mu -1.46, where the row asks for 1 (`signoff sim signoff/lna.toml sp --corner typ` in a worktree with the patch). Every planted patch now applies with `patch --dry-run -F0`.
