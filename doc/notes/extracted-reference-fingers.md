# Extracted reference too slow to simulate

With lna_ref's layout listed in signoff/lna.toml, ref_start at slow, 125 C, 1.32 V and enable_sb at slow, -40 C, 1.08 V did not finish in their 5 minutes, though both took 7 s and 84 s on lna_ref's schematic. Magic extracts each gate finger as a device, so the drawn cell came out as 448 MOS devices (the two outputs alone as 320 fingers of 5 um) against the schematic's 16, and every one is a PSP evaluation at every step. The ref_start run also printed that the HBT temperature limiter received NaN at that point, and its steps took about a second each.

Fix: `make ref` merges the fingers of each device in Magic's extraction (layout/merge_fingers.py, tests/test_merge_fingers.py) into build/extracted/lna_ref_merged.spice, keeping every wiring capacitance, and signoff/lna.toml simulates that netlist. The same two runs then took 13 s and 91 s of CPU (the unmerged runs gave no figure to compare with). The stuck start-up fault rebuilds it too (its build line runs `make netlist ref`), and caught it at typ, 125 C, 1.32 V with 148,732 nA through gnd_start.
