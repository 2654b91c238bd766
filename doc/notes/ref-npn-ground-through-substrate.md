# lna_ref's delta-VBE groups grounded only through the substrate

## Failure

The first drawing of lna_ref passed Magic's DRC and `signoff extract` matched, but the lvs check of `signoff run signoff/lna_ref.toml` failed: one npn13G2 in each of the three columns "reaches the rest of its net only through the well or substrate". Each column's emitter spine ran on metal3 and metal4 from 0.5 um inside the array, while the metal4 drop to the ground bus stopped at the array's edge, so the spines and their substrate ties met the rest of gnd only through the substrate and the NMOS row's ptap rail.

The same drawing also had two slips that Magic's rules caught: the via stack from the gate-line link up to the MIM's top plate was 1 um wide, under the 0.62 um that TopVia1 needs inside its inset, and the stub at the PTAT resistor's low head was a 0.29 um tall pad, too small for a Via1.

## Fix

The metal4 drop now overlaps the spine by 0.5 um, and every emitter gets its own Via3 to the spine as in the core. The link's stack is 2 um wide, and the low head is taken down and out to a 0.5 um pad beside the body. With these, `signoff run signoff/lna_ref.toml` passes DRC in the kit's KLayout deck and LVS (34 devices and 5 ports).
