# MIMs of the drawn core over 30 um

The first layout placed each MIM from Magic's cap_cmim generator at the schematic's side (C_in 34 um, C_FB 49 um, C_U 36 um, C_D 58 um). Magic's full rules then flagged every top plate wider than 30 um (Slt.c), although the kit's KLayout deck exempts metal over a MIM. The generator itself stops at 30 um.

Fix: each MIM over 30 um is drawn as equal plates in parallel, which LVS adds up by area. Three more failures came with it, each with its own fix.

| Failure | Cause | Fix |
|---|---|---|
| C_FB extracted 4 % small (24 um plates for 24.5 um) | Magic writes a MIM's w and l in whole microns | plates have whole-micron sides (C_FB: 16 plates of 24 x 25 um, 0.04 % under the schematic's area) |
| MIM.e on every metal6 strap between plates | Magic's full rules flag metal6 that crosses a MIM's edge whenever the MIM sits in or under a parent cell, the generator's own plate arrays too | top plates are joined and reached on topmetal2 through TopVia2, and no metal6 leaves a plate |
| MIM.e on a wire into a flattened plate | `flatten -doinplace NAME` left the instance in place | the instance is selected, then flattened |

The plates' longer edge adds the model's 0.04 fF/um of perimeter capacitance, so C_in and C_U carry 0.3 % and C_FB and C_D 0.2 % more than the schematic's single plates. The schematic can take the drawn plates (for example C_in as four 17 um plates) so that both agree.
