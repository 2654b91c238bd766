# IIP3 stretch row missed after the collector feeds

The stretch row iip3 (model IIP3 at typical, at least -12 dBm, with two tones 200 MHz apart as are all figures of this note) was met before the change, at -11.53 dBm from the model and -11.35 dBm from the transistors' two-tone run, in the last sign-off run before it. With the collector feeds it reads -13.49 dBm from the model and -13.68 dBm from the transistors (`signoff sim signoff/lna.toml model --corner typ` on the extracted core). The model follows the transistors within 0.2 dB throughout, so the loss is the circuit's. The row gates nothing, and no binding row moved out of its limit.

## Cause

The loss has two parts of about equal size. With the feeds added and every other value as before, the model bench gave -12.96 dBm (transistors -13.14 dBm). The retune then moved the output match (L_C2 from 1.62 to 1.13 nH, C_M from 38 to 46 um) and took it to -13.49 dBm.

The model was run by hand at typical on variants of the extracted core, with `python3 -m model --header --netlist --dir`. The figures are model, then transistors:

| variant | IIP3 |
|---|---|
| as drawn | -13.49 / -13.68 dBm |
| R_C2 halved to 15 ohm (0.09 V more V_CE2) | -13.38 / -13.57 dBm |
| R_C1 cut to 98 ohm | -13.52 / -13.68 dBm |
| 4 ohm in series with C_V1 (lower stage-1 tank Q) | -13.43 / -13.60 dBm |
| L_FB at its old 3.78 nH | -13.44 / -13.62 dBm |
| C_V1 and C_V2 four times larger (21.6 pF each) | -12.84 / -13.25 dBm |
| feeds and C_V removed, coils back on the supply, new match | -12.50 / -12.26 dBm |

The lower V_CE and the stage-1 gain barely matter. The decoupling at the coils' supply ends does: only 5.4 pF sits across each feed resistor, so at the 200 MHz spacing of the two tones each collector sees tens of ohms (about 97 ohm at vc1 and 29 ohm at vc2), where the supply behind the bond wire was about 1.4 ohm. The second-order product at the difference frequency then mixes back into the third order. The rest comes from the new output match.

## Fix

None was taken, because the row is a stretch goal and both remedies cost more than they return here. Four times the decoupling gains 0.4 to 0.65 dB for about 27,000 um2 more of drawn MIM blocks, over a third of the core. Bringing IIP3 back to -12 dBm would also need the tuning search to weigh IIP3, which takes a two-tone transient at every evaluation. Both remain open for a later revision of the output stage.
