# On-chip reference, first cut

## Injector leakage

With a thin-oxide sg13_lv_nmos (1 um by 1 um) as the start-up injector, the injector passed 40 nA at fast, 125 C with its gate at 0 V, against the 10 nA start-up row. The injector is now a sg13_hv_nmos of the same size, which leaks 15 pA there and still sinks 13.7 uA at slow, -40 C, 1.08 V with its gate at the supply. The ref_start bench reads 7 pA through gnd_start at typical, 125 C, 1.32 V on the schematic.

## Second operating state

A resistor from the dense group's node to gnd was tried to bend the current up at hot, where the rppd body's +170 ppm/K pulls it below PTAT. Sized at 52 kohm it takes most of the branch current, and the cell settled with the dense node at 0.33 V and the injector still on (2.9 uA through it at typical). For a correction of a few percent the resistor would need about 1 Mohm of rppd. It was removed, and the cell has no curvature correction.

## Second analysis in one deck

A DC sweep after a transient, or a transient after a DC sweep, gave wrong currents in the first cut: a supply sweep of the held reference read 133.9 uA at 1.08 V and 97.4 uA at 1.32 V after a transient, against 99.3 and 102.3 uA alone, and a transient after the sweeps never started the cell. Part of that was the first cut's start-up, which could stall (below), but the DC half stays with the finished cell: at typical, with the outputs held at 0.80 and 0.92 V, a supply sweep alone reads 99.5 uA at 1.08 V, and the same sweep after a 5 us transient reads 138.9 uA with the loop's inputs a and b equal to 0.1 mV (hand runs of lna_ref's schematic, one deck each). A transient after a DC sweep is right. The loop balanced at a wrong current points at a resistor model that keeps state from one analysis to the next rather than at the circuit. Each reference deck therefore runs one analysis: benches/ref.sp the temperature sweep, benches/ref_supply.sp the supply sweep, and benches/ref_start.sp one transient with two copies of the LNA and its reference, one for each ramp.

## Temperature sweep at fast

At fast the operating point at -40 C fails from scratch ("timestep too small"). The sweep runs from 125 C down to -40 C, each point starting from the last.

## Expected current and the sheet resistance

ref_start judges both outputs against 100 uA x (T + 273.15)/300.15 x 260 ohm/rsh(T), where rsh(T) is the rppd sheet resistance at the corner and at the run's temperature. The plan's words "at the corner's sheet resistance" need this reading, because the rppd body's tempco (tc1 170 ppm/K, tc2 0.4 ppm/K2, +2.0 % at 125 C and -1.0 % at -40 C against 27 C) alone is larger than the 1 % window. The deck measures rsh(T) on two 20 um wide replicas of 200 and 100 um, whose difference cancels the contacts and heads, and prints rsh_ohm. With signoff sim (schematic) it reads 257.35 and 265.17 ohm at typical, -40 and 125 C, 283.09 and 291.69 at slow, 231.62 and 238.65 at fast. The same replicas alone at 27 C (hand runs) read 259.84, 285.83 and 233.86 ohm at typical, slow and fast, 0.06 % under 260, 286 and 234 because of the model's 0.012 um width offset on 20 um. The cell's own rppd is 1.5 um wide, so its contacts (35 ohm um/w an end, -950 ppm/K, not scaled by the corner) stay near 0.9 % of it.

## The npn's ideality tempco

The kit's npn13G2 card has nf = 1.018 with tnf = 150 ppm/K, so delta VBE of the 2 and 16 groups, driven alone with ideal sources, runs 1.2 % over V_T ln 8 at -40 C and 4.1 % at 125 C. Against the expected current above, the first cut was 1.4 % high at 125 C. Of the PTAT resistor, 6 % is now rsil (+3100 ppm/K, rtc in series with rptat), which cancels it. The price is rsil's wider corner spread (6.02 to 7.98 ohm/sq against 234 to 286 for rppd), about +0.25 % at fast and -0.25 % at slow.

## Output conductance

The output PMOS see 0.15 to 0.65 V across the 12 points, mirror 2's node sitting 0.09 to 0.14 V above mirror 1's. A sweep of one output device's current against V_SD (hand runs, each corner at -40 and 125 C, gate set for 100 uA at 0.25 V) gave a 0.15 to 0.24 V span of 2.2 % at L = 2 um, 1.5 % at 4 um and 1.2 % at 6 um (W/L 200). The outputs are now 800/4 um (34 pF of gate at 6 um was too slow for the start-up, 15 pF at 4 um), the core and load PMOS are at the same density, a 23 um rppd in each core branch (rsa, rsb) drops the core's V_SD between the two outputs', and out1 is 1 % narrower (4.95 um fingers) because its V_SD is always the larger. Hand runs of a DC temperature sweep with the LNA as load give iref1 within -0.55 to +0.51 % and iref2 within -0.37 to +0.55 % of the expected current at every corner and supply end, from -40 to 125 C.

## Start-up

The first cut's sense transistor watched node a, which sits near 0.37 V at 125 C with only nanoamperes in the cell, so it released the injector almost at once after a 1 ns ramp and the cell crept up over 17 us. The sense now compares a copy of the cell current (mpc into mnc) against the weak pull-up, and releases at roughly 40 to 80 % of the final current. The loop amplifier's tail is copied from the cell, so its bandwidth falls with the square of the current during start-up; the tail is now 40 uA with its loads at the core's density (a tail at another density moved the outputs by 2 % through the amplifier's offset). ref_start reads 0.69 to 1.22 us at every point of the three corners, without ringing in the waveforms looked at (typical and slow at 125 C, 1.08 V, fast at -40 C, 1.32 V). With the planted fault (sense gate on gnd_start), a hand run at typical, 125 C, 1.32 V reads startup_na = 148733 nA and t_start_us = 999.

## Open: supply change at fast

supply_change_pct is 3.71 % at fast (125 C) against 3 %, 1.11 % at typical and 0.46 % at slow (signoff sim, schematic). The core's nodes do not move between 1.08 and 1.32 V, so the change is the output PMOS alone, whose V_SD goes from 0.16 to 0.40 V with the output held at 0.92 V, and 0.16 V at 125 C (V_T = 34 mV) is still in the knee of a device in moderate inversion.

| attempt | change | supply_change_pct at fast |
|---|---|---|
| first cut | 400/2 um outputs | 4.66 (hand run) |
| 1 | 800/4 um outputs, core V_SD dropped by rsa and rsb | 3.71 |
| 2 | 1200/4 um outputs (hand run, not kept: the start window was lost) | 3.71 |
| 3 | 1600/4 um outputs, and every PMOS on the gate line twice as wide, the PTAT resistor 2.7 % longer for 100 uA at typical | 1.39 |

A single output device at fast, 125 C, held at 100 uA and 0.92 V, changes by 3.38 % at 792/4 um and 2.24 % at 1600/4 um from 1.32 to 1.08 V (hand runs), so the width, not the length, moves the knee: at 800/8 um it is 5.8 %. The third attempt met the row at every corner (signoff sim, schematic: 0.10 % at typical, 0.29 % at slow, 1.39 % at fast) and was not kept, because its start-up broke. After the 100 us ramp at -40 C, 1.08 V (typ and fast) the outputs stayed outside the 1 % window: as the supply passed about 0.86 V the injector pulled the gate line to 0.40 V, the core PMOS went into triode with the loop amplifier's self-biased tail swollen past its headroom, and the outputs drove 1.36 mA and 0.18 mA into the mirrors and were still falling 4 us after the ramp (a hand run of the ref_start deck). At slow, -40 C, 1.08 V t_start was 2.78 us. The cell keeps 800/4 um outputs, and supply_change stands in signoff/pending at its 3.71 % (3.706 % on the drawn cell).
