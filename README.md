# dockradar-lna

dockradar-lna is a two-stage 8.7 GHz low-noise amplifier for the receive channel of an X-band radar sensor in IHP SG13G2. It runs from one 1.2 V rail (1.08 to 1.32 V) from -40 to 125 C. Both stages are single common-emitter npn13G2 arrays without a cascode, because a cascode leaves no headroom under the device's breakdown near 1.6 V. The input stage is stabilised and neutralised by passive frequency-selective feedback (PFSF), a series C_FB, R_FB, L_FB branch from base to collector whose parallel resonance with C_mu lies at 8.7 GHz. Each stage has its own bias mirror fed by a 100 uA PTAT reference. Each stage's collector is fed from vdd through an rppd resistor (R_C1, R_C2) to the supply end of its coil (vc1, vc2), which is decoupled inside the core, so that V_CE drops by I_C R_C, most where the PTAT bias is highest and the breakdown lowest. Both stages then compress before either reaches breakdown. The four coils are lumped models (Q of 12 at 8.7 GHz) outside the core. An enable input, en (1.2 V CMOS, high for on), drives two sg13_lv_nmos switches through an inverter in the bias block; with en low they ground both mirrors' reference nodes, so both stages stop while the references flow on to ground. The references can come from outside, at iref1 and iref2, or from lna_ref, an optional on-chip PTAT reference drawn as a second leaf: the top level lna_selfbiased ties its outputs to both mirrors, so that the IP runs from vdd, gnd and en alone.

```
 vdd ────────┬───────────────────────┬──────────────────────┐
             R_C1                    R_C2                   decoupling
             vc1 ─ C_V1 to gnd       vc2 ─ C_V2 to gnd
             L_C1                    L_C2
 rfin ── L_B ─ inb ─ C_in ─ b1 ─┐    │             ┌─ c2 ─ C_M ─ rfout (50 ohm)
                                Q1 ─ c1 ─ C_12 ─ b2 ─ Q2
       PFSF: b1 ─ C_FB ─ R_FB ─ fb ─ L_FB ─ c1     │   shunt: b2 ─ R_F ─ C_F ─ c2
                                                   R_E to gnd
 iref1 ─ mirror 1 ─ R_B1 ─ b1          iref2 ─ mirror 2 ─ R_B2 ─ b2

 lna_selfbiased only:
 vdd ─ lna_ref: delta-VBE core (2 : 16 npn13G2), loop amplifier, PMOS mirrors x10 ─┬─ iref1
                start-up injector ─ gnd_start ─ gnd                                 └─ iref2
```

## Results

Every figure below comes from one whole run of `signoff run signoff/lna.toml`, in the clean-clone `.ci/run` of commit 38785b6, on the extracted core: Magic's capacitance-only extraction of the drawn lna_core, with the four coils as lumped models around it. Each binding row is judged at the typical, slow and fast corners, each at both supply ends (1.08 and 1.32 V) and both temperature ends (-40 and 125 C), so "worst" is the worst of 12 points. The specification asks for input P1dB on schematic transistors at least, and it is measured on the extracted core too.

| figure | specification | worst | where | source |
|---|---|---|---|---|
| S21 at 8.7 GHz | at least 15 dB | 15.55 dB | slow, 125 C, 1.08 V | extracted |
| NF at 8.7 GHz | at most 4.5 dB | 2.54 dB | slow, 125 C, 1.08 V | extracted |
| S11, 8.4 to 9.0 GHz | at most -8 dB | -10.15 dB | slow, 125 C, 1.08 V | extracted |
| mu, 0.1 to 40 GHz | above 1 | 1.0083 (at 0.1 GHz) | fast, -40 C, 1.08 V | extracted |
| S21 change, -40 to 125 C at 1.2 V | at most 3 dB | 2.17 dB | slow | extracted |
| input P1dB | at least -25 dBm | -24.34 dBm | fast, -40 C, 1.32 V | extracted |
| supply power at typical | at most 13 mW | 10.39 mW | typ | extracted |
| tone gain, -40 dBm in transient | at least 15 dB | 15.52 dB (19.83 dB at typ) | slow, 125 C, 1.08 V | extracted |
| ringing after power-up | at most 1 mV | 0.076 mV (bias settling at c1) | slow, -40 C, 1.32 V | extracted |
| S21, 20 mismatch samples | at least 15 dB | 17.19 dB | typ | extracted |
| supply power, 20 mismatch samples | at most 13 mW | 11.29 mW | typ | extracted |
| NF at typical (stretch) | at most 3.5 dB | 1.68 dB | typ | extracted |
| model S21 error at 8.7 GHz | at most 0.7 dB | 0.091 dB | slow | model against extracted |
| IIP3 at typical, tones 200 MHz apart (stretch) | at least -12 dBm | -13.72 dBm, missed (transistors: -13.95 dBm) | typ | model |

Eleven rows of the project's own judge the LNA on the bench's references, beyond the specification. They sit in signoff/lna.toml beside the locked limits and gate CI like them, except turn_on and ip1db_goal, which stand in signoff/pending.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| NF at typical (nf_typ_goal) | at most 1.8 dB | 1.68 dB | typ | extracted |
| NF at every point (nf_goal) | at most 2.7 dB | 2.54 dB | slow, 125 C, 1.08 V | extracted |
| input P1dB (ip1db_goal) | at least -24 dBm | -24.34 dBm, missed at 2 of 12 points | fast, -40 C, 1.32 V | extracted |
| supply power at typical (power_goal) | at most 10.45 mW | 10.39 mW | typ | extracted |
| input power at which either stage's peak V_CE first reaches its breakdown (soa_input) | at least -25 dBm | -17.57 dBm (-10.15 dBm at fast, 125 C, 1.32 V, and at least -10 dBm at the other 10 points) | fast, -40 C, 1.32 V | extracted |
| that power less the input P1dB (soa_margin) | at least 0 dB | 6.77 dB | fast, -40 C, 1.32 V | extracted |
| least breakdown less peak V_CE of either stage after a -20 dBm tone is switched on within one period (onset) | at least 0 V | 0.059 V | fast, -40 C, 1.32 V | extracted |
| model S21 at 8.7 GHz (model_gain) | at least 15 dB | 18.12 dB | slow | model |
| larger stage current with en low (off_current) | at most 1 uA | 0.0030 uA | fast, 125 C, 1.08 V | extracted |
| turn-on to within 0.1 dB and 1 degree (turn_on) | at most 200 ns | 382 ns, missed at every point (208 ns at best) | slow, -40 C, 1.32 V | extracted |
| turn-off to below 1 % of both stage currents (turn_off) | at most 50 ns | 41.6 ns | slow, -40 C, 1.08 V | extracted |

Eighteen more rows of the project's own judge lna_ref and the LNA on it, lna_selfbiased, with both leaves extracted. The self-biased rows take the specification's limits. supply_change and turn_on_sb stand in signoff/pending.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| lna_ref's outputs into the mirrors at 27 C (ref_current_1, ref_current_2) | 85 to 115 uA | 90.6 to 111.7 uA | slow and fast | extracted |
| the same over 20 fixed-seed mismatch samples (ref_mismatch_1, ref_mismatch_2) | 85 to 115 uA | 88.5 to 114.4 uA | typ | extracted |
| largest departure from PTAT over -40 to 125 C (ptat_error) | at most 5 % | 2.25 % | slow | extracted |
| output change from 1.08 to 1.32 V, output held at 0.92 V (supply_change) | at most 3 % | 3.71 %, missed at fast | fast | extracted |
| start-up after a 1 ns and a 100 us ramp to within 1 % of 100 uA PTAT at the measured sheet resistance (ref_start) | at most 2 us | 1.23 us | slow, 125 C, 1.08 V | extracted |
| start-up injector current 1 us after the start (startup) | at most 10 nA | 0.20 nA | fast, 125 C, 1.32 V | extracted |
| S21 on lna_ref (s21_sb) | at least 15 dB | 15.10 dB | slow, 125 C, 1.08 V | extracted |
| NF on lna_ref (nf_sb) | at most 4.5 dB | 2.66 dB | slow, 125 C, 1.08 V | extracted |
| S11 on lna_ref (s11_sb) | at most -8 dB | -10.13 dB | slow, 125 C, 1.08 V | extracted |
| mu on lna_ref (mu_sb) | above 1 | 1.0085 | fast, -40 C, 1.32 V | extracted |
| tone gain on lna_ref (function_sb) | at least 15 dB | 15.07 dB | slow, 125 C, 1.08 V | extracted |
| ringing over the last 0.2 us of a 5 us power-up on lna_ref (stability_sb) | at most 1 mV | 0.00007 mV | slow, 125 C, 1.32 V | extracted |
| supply power at typical on lna_ref (power_sb) | at most 13 mW | 10.49 mW | typ | extracted |
| larger stage current with en low on lna_ref (off_current_sb) | at most 1 uA | 0.0030 uA | fast, 125 C, 1.08 V | extracted |
| turn-on on lna_ref (turn_on_sb) | at most 200 ns | 398 ns, a lower bound, missed at every point (346 ns at best) | typ, -40 C, 1.08 V | extracted |
| turn-off on lna_ref (turn_off_sb) | at most 50 ns | 43.5 ns | slow, -40 C, 1.08 V | extracted |

lna_ref follows rppd's sheet resistance over the process corners, so the LNA runs on about 91 % of the bench's reference current at the slow corner, where S21 falls from 15.55 to 15.10 dB, and on 111 % at the fast one. The current drawn from vdd by lna_ref is 269 uA at typical (243 to 301 uA over the corners), outputs included, and it flows on with en low. The start-up window is judged against rppd's sheet resistance at the run's temperature, measured in the testbench on two replica resistors, because the resistor's own temperature coefficient moves the current 2 % from PTAT at 125 C (doc/notes/reference-first-cut.md). The mismatch samples reach 114.4 uA, 0.6 uA inside their limit, and review finding 39 leaves larger npn13G2 groups open.

The core is retuned for noise (doc/notes/noise-retune.md): R_B1 is 1.62 kohm with its mirror resistor, R_FB 31 ohm and R_E 16 ohm, and f_ser moved from 1.1 to 1.6 GHz, so that C_FB is half as large and the stage-1 bias settles with 83 ns at slow, -40 C, 1.08 V (`make tau`) despite the larger ballast. At typical, NF is 1.68 dB against 2.15 dB before, S21 19.87 dB, supply power 10.39 mW, and the figure of merit G / ((F - 1) P_DC) 19.8 per mW against 17.0 before. `make noise` gives F - 1 as 0.471 at typical, of which Q1 is 49 % (collector shot 32 %), L_B 12 %, R_FB 11 %, stage 2 10 % and R_B1 10 % (doc/record/noise_budget.csv). The input P1dB goal of -24 dBm is missed by 0.34 dB at fast, -40 C, where the gain is highest, because less gain there costs S21 at slow, 125 C, 0.55 dB above its limit. The p1db steps (130 ns) and the onset hold (340 ns) are sized from the time constant, and `make settled` finds every compression step within 0.042 dB of a 1 us hold (doc/settled-compression.txt).

The drawn core measures 269.3 um x 266.0 um (71,628 um2). `signoff run signoff/lna_core.toml` finds no DRC error in the kit's KLayout deck, an LVS match of all 40 devices and 12 ports, and the tone gain through the whole LNA with the core extracted at 17.99 dB or more over its three corners. Its LEF abstract (build/layout/lna_core.lef) has a pin for each of the 12 ports on the port's own metal and covers all other metal as obstruction. The nets that the benches probe (b1, b2 and e2) are labelled in the top cell but are not ports, so the abstract does not offer them to a router. `make em` holds the core's high-current paths (R_C1, R_C2, R_E and their contacts and vias, both stages' collector lines, straps and emitter spines, the vdd line and the gnd bus) to the current ratings of the SG13G2 Process Specification at fast, 125 C, 1.32 V, and none is over (doc/record/electromigration.csv, doc/notes/current-density.md). The planted faults (C_FB a decade small, C_12 drawn at 6 um for 16 um, R_B1 drawn with width and length swapped, and the model's passives read from the wrong sign of Y12) are all caught, the C_12 slip through the model's own S21. A fifth, tests/cases/enable_wrong_phase.patch, drives both reference switches from en instead of enb in the schematic and the layout alike, so LVS matches under it, and the enable_off bench's off_current row catches it: with en low both stages then run.

![drawn core](doc/lna_core.png)

The drawn reference measures 196.3 um x 186.4 um (36,576 um2). `signoff run signoff/lna_ref.toml` finds no DRC error, an LVS match of all 39 devices and 5 ports, a LEF abstract of 5 pins with all other metal as obstruction, and iref1 into 0.8 V, referred to 27 C, at 92.3 to 108.5 uA over its three corners. The two npn13G2 groups (2 and 16 devices) are interdigitated around a common centroid and the two output mirrors are interleaved unit by unit. Magic extracts each gate finger as a device, 448 in all, so `make ref` merges each device's fingers into build/extracted/lna_ref_merged.spice, which signoff/lna.toml simulates (doc/notes/extracted-reference-fingers.md). The planted fault tests/cases/startup_stuck.patch puts the start-up sense transistor's gate on gnd_start in the schematic and the layout alike, so the injector never lets go, and the startup row catches it at every point with 66,000 to 289,000 nA through gnd_start.

![drawn reference](doc/lna_ref.png)

The model rows come from the model bench of the same run, which builds the Python model from block simulations at each corner and compares it with the extracted transistors (doc/model.md). The transistors' IIP3 beside the model's comes from two -35 dBm tones at 8.6 and 8.8 GHz (200 MHz apart) in transient in that bench, and every IIP3 figure here is taken at that spacing unless it names another. The stretch row iip3 is judged on the model, which lies within 0.23 dB of the transistors at typical and between 0.04 dB below and 2.23 dB above them over the 12 points of `make record`. It was met before the collector feeds and is missed by 1.7 dB after the noise retune (doc/notes/iip3-after-noise-retune.md). With tones 10 MHz apart the transistors give -13.99 dBm at typ, run at reltol 1e-4 (`python3 -m model.record --only iip3-10mhz`, doc/record/iip3_10mhz_typ.csv).

What is not met stands in signoff/pending, which CI prints. It holds turn_on: the stage-1 bias settles through C_FB, which the collector feed multiplies at b1, and three turn-on paths tried by hand did not go into the design (doc/notes/turn-on-path.md). It holds ip1db_goal after three recorded attempts (doc/notes/noise-retune.md) and the stretch row iip3, supply_change of lna_ref after three recorded attempts (doc/notes/reference-first-cut.md), and turn_on_sb, whose cause is turn_on's with the reference's own dip at en's edge on top (doc/notes/selfbiased-turn-on.md). Until they are met, `signoff run signoff/lna.toml` ends in SIGNOFF OPEN. The collector feeds keep both stages below breakdown through compression at every point (doc/notes/compression-above-breakdown.md), and the datasheet's maximum input power follows pin_bv_dbm.

The datasheet is doc/datasheet.md, generated by `make datasheet` from the last sign-off run and the record of `make record`.

The whole clean-clone `.ci/run` of 38785b6 took 27 min 46 s on 8 cores and 148 CPU-minutes (8,693 s user, 180 s system), under the 30 minutes and 150 CPU-minutes that CI is held to, but by little. The p1db bench is most of it (5,002 s over its 12 runs, summed from its run folders), then enable_sb (1,169 s), onset (897 s), enable (484 s) and powerup (397 s over 33 runs). The long transients use KLU, which gave the same figures as Sparse and cut p1db's CPU time by 29 % in a run alone, and Magic's extraction of lna_ref is simulated with its fingers merged, without which ref_start and enable_sb did not finish (doc/notes/ci-time-selfbiased.md). A second clean-clone run, of bfa76ab, which adds the datasheet and documents of that run, gave the same figures and datasheet in 25 min 32 s and 142 CPU-minutes. The last run without lna_ref, of bc24f01, took 17 min 6 s and 106 CPU-minutes.

## Commands

The main job runs every bench at tt, 1.2 V and 27 C through signoff on the core as drawn, and prints each figure with its limit. On a fresh clone it needs only the tools of the design machine and PDK_ROOT, because it first installs the Python packages pinned in requirements.txt where they are missing or differ, writes the xschem netlist and draws the core.

    export PDK_ROOT=/opt/pdk
    make typ

The test command, as CI runs it, builds the same and also runs Magic's DRC and the extraction, then the unit tests under pytest, the whole sign-off of the drawn core, of the drawn reference and of the LNA, and the datasheet from that sign-off. `make test` alone stops before the datasheet.

    export PDK_ROOT=/opt/pdk
    make test datasheet

Every target builds the netlist and the core that it reads, and rebuilds them only when a source is newer. The layout's KLayout runs use build/tmp as their temporary folder, because the kit's PCell library writes and deletes a file of a fixed name there, which a run in another checkout on the same machine could otherwise delete.

| target | runs |
|---|---|
| make packages | installs the pins of requirements.txt with pip where an installed version is missing or differs |
| make netlist | xschem netlists of lna_core and lna_ref into build/xschem |
| make core-layout | layout/lna_core.tcl in Magic and KLayout, into build/layout/lna_core.gds, with its ports in the order of the netlist's .subckt line |
| make core | the layout, Magic's DRC, then extraction and LVS (`signoff extract`) into build/extracted, and the LEF abstract from Magic's LEF writer (layout/lef.tcl) into build/layout/lna_core.lef |
| make core-png | the picture of the drawn core, doc/lna_core.png |
| make ref | the same for lna_ref (layout/lna_ref.tcl, DRC, extraction and LVS, LEF into build/layout/lna_ref.lef), then build/extracted/lna_ref_merged.spice, Magic's extraction with each MOS device's fingers merged into one device (layout/merge_fingers.py), which signoff/lna.toml simulates |
| make ref-png | the picture of the drawn reference, doc/lna_ref.png |
| make typ | every bench at tt, 1.2 V and 27 C, on the netlist and the drawn core; results in build/typ |
| make corners CORNER=slow | every bench at one corner's supply and temperature ends, with its 20 mismatch samples (typ, slow or fast) |
| make crossings | the sp bench at the device, supply and temperature crossings, on the extracted core unless NETLIST names another netlist; record in doc/crossings.txt |
| make pfsf | the input-stage sweeps behind the PFSF values; record in doc/pfsf-sweep.txt |
| make tune | the search behind R_FB, C_in, C_12, C_M and the coils; record in doc/tune.txt |
| make settled | the compression step against a 1 us hold at all 12 points, on the extracted core unless NETLIST names another netlist, SETTLED_JOBS runs at once (3); record in doc/settled-compression.txt |
| make tau | the stage-1 bias time constant at the three corners, from the collector current's response to iref1 on the extracted core unless NETLIST names another netlist; it sizes the p1db steps and the onset hold |
| make model | the model bench at typ: block simulations, the model and the transistors, printed side by side with the time of one model evaluation against the transistor AC run |
| make record | S21, S11, S22 and mu from 0.1 to 40 GHz and NF from 8 to 9.5 GHz at each corner, model beside transistors; IIP3 at the 12 points with tones 200 MHz apart; the transistors' IIP3 at typ with tones 10 MHz apart, at reltol 1e-4 (`python3 -m model.record --only iip3-10mhz` runs that part alone); the PFSF values and the compression curve at typ; record in doc/record/ |
| make bias-curve | S21 and NF at 8.7 GHz, input P1dB, IIP3 (model and transistors, tones 200 MHz apart) and supply power with both reference currents at 50 to 75 uA in 5 uA steps and at 100, 125 and 150 uA, at typ on the extracted core unless NETLIST names another netlist, JOBS runs at once (2); record in doc/record/bias_curve_typ.csv, plot in doc/datasheet/bias_curve.png; `make datasheet` writes the application note from the record |
| make bias-curve-png | the plot of that record alone |
| make noise | the nf bench at the 12 points and at typ, then .noise with every device's contribution at 8.7 GHz at typ and at the point of the worst NF, grouped by block, on the extracted core unless NETLIST names another netlist, JOBS runs at once (2); fails unless the blocks sum to the nf bench's own figure within 0.01 dB at both points; record in doc/record/noise_budget.csv, the block of every device in build/noise/blocks.txt |
| make em | the DC currents of the core's high-current paths at fast, 125 C, 1.32 V on the extracted core, held to the process's current ratings at the widths and via counts of the drawn core; record in doc/record/electromigration.csv, which `make datasheet` shows; fails when a path is over its rating |
| make datasheet | doc/datasheet.md and its plots, from the last `signoff run signoff/lna.toml` and doc/record/ |

The enable toggled at 10 MHz under a -20 dBm tone and a power-up with en low were run once, outside CI, with `python3 -m sweeps.enable_once` on the extracted core at slow and fast; the record is doc/enable-toggle.txt and the reading is in doc/notes/enable-toggle-and-power-up.md.

A tone switched on abruptly at the settled input rating (-17.57 dBm at fast, -40 C, 1.32 V) and at -10 dBm (fast, 125 C, 1.32 V) was run once, outside CI, with `python3 -m sweeps.onset_once` on the extracted core. The record is doc/onset-overshoot.csv, and the reading is in doc/notes/abrupt-onset-overshoot.md.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at every corner on the extracted core, holds each figure to the specification's limits, and plants the faults listed in signoff/lna.toml. signoff/lna_core.toml holds the drawn core to DRC, LVS, its LEF abstract and its own row, and plants the layout fault. signoff/lna_ref.toml does the same for the drawn reference, with its own row (iref1 into 0.8 V at each corner, referred to 27 C). Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Tools

ngspice 45, xschem 3.4.7, Magic 8.3, KLayout 0.30 (whose Python module `make em` reads the layout with), the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy, scipy, scikit-rf, matplotlib, Pillow and pytest, GNU make and signoff. `.ci/run` installs the Python packages and the Debian packages it uses.

## Files

| path | holds |
|---|---|
| xschem/ | leaf cells lna_in, lna_out, lna_bias and lna_core above them, and the on-chip reference lna_ref |
| layout/ | the Magic scripts that draw lna_core and lna_ref, the procedures both share (common.tcl), their PCell, DRC, LEF and picture helpers, and the finger merge of the extracted reference |
| spice/lna.spice, spice/coil.spice | hand-written top levels, lna with the four coils and lna_selfbiased with lna_ref beside it, and the lumped coil model |
| benches/ | the ngspice testbenches sp, nf, tempco, tone, p1db, onset, powerup, enable and enable_off (the off currents alone), their forms on lna_selfbiased (sp_sb, nf_sb, tone_sb, powerup_sb, enable_sb, enable_off_sb) with the analyses that both forms share in benches/common/, the reference's ref, ref_supply and ref_start, ref_cell for lna_ref's own configuration, the two-tone decks of the model bench (200 MHz apart) and of the record (10 MHz apart), and supply.spice with the bond wire and the references (iref, 100 uA at 27 C by default) |
| rfmeas/ | measurement code: Touchstone, K and mu, NF and its budget by block, tone gain, P1dB, the onset margin and two-tone IIP3 |
| model/ | the Python model: hybrid-pi stage, nodal network, noise cascade and third order, its block simulations and the record |
| datasheet/ | the generator of doc/datasheet.md and its plots, of the bias-curve plot and of the current-density record |
| sim/ | the deck runner that the model and the sweeps share: corner headers, bench decks with absolute includes, ngspice runs in a folder each |
| sweeps/ | the PFSF sweeps, the tuning search, the crossings, the settled-compression check, the bias curve, the noise budget and the once-only runs, and the sweeps' wire loads |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the model, PFSF values, sweep and model records, design review, design notes, the core's picture |
| tests/ | unit tests, their cases and the planted faults |
