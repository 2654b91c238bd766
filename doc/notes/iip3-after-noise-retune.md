# IIP3 stretch row after the noise retune

The stretch row iip3 (the model's IIP3 at typical, at least -12 dBm, tones 200 MHz apart as everywhere in this note) read -13.49 dBm before the noise retune (doc/notes/iip3-after-collector-feeds.md). The retune gives stage 1 more gain and stage 2 more emitter degeneration, and the row stays missed. Each figure below is from one two-tone run at typical, transistors unless named.

| attempt | what changed | IIP3 |
|---|---|---|
| 1 | the noise retune's first values (R_B1 1.08 kohm, R_FB 31 ohm, R_E 13.4 ohm), schematic | -14.01 dBm |
| 2 | the same with C_V1 and C_V2 twice as large (eight 30 um plates each), schematic | -13.95 dBm |
| 3 | R_E raised to 16 ohm with R_B1 1.62 kohm and f_ser at 1.6 GHz, schematic | -13.57 dBm |
| as drawn | attempt 3 after `make tune`, extracted core, `signoff sim signoff/lna.toml model --corner typ` | -13.72 dBm model, -13.95 dBm transistors |

Doubling the decoupling at the coils' supply ends returns 0.06 dB, far less than the fourfold figure of the earlier note suggests per plate, so the 200 MHz product is not held by C_V alone once stage 1 carries more of the gain. More R_E returns linearity in stage 2 but costs S21 at slow, 125 C, which is already within 0.6 dB of its limit. The row therefore stands in signoff/pending after three attempts, and a revision of the output stage that weighs IIP3 in the tuning search remains the open remedy.
