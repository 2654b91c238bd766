# dockradar-lna

dockradar-lna is a two-stage 8.7 GHz low-noise amplifier for the receive channel of an X-band radar sensor in IHP SG13G2. It runs from one 1.2 V rail (1.08 to 1.32 V) from -40 to 125 C. Both stages are single common-emitter npn13G2 arrays without a cascode, because a cascode leaves no headroom under the device's breakdown near 1.6 V. The input stage is stabilised and neutralised by passive frequency-selective feedback (PFSF), a series C_FB, R_FB, L_FB branch from base to collector whose parallel resonance with C_mu lies at 8.7 GHz. Each stage has its own bias mirror fed by a 100 uA PTAT reference. The four coils are lumped models (Q of 12 at 8.7 GHz) outside the core.

```
 vdd ────────┬───────────────────────┬──────────────────────┐
             L_C1                    L_C2                   decoupling
 rfin ── L_B ─ inb ─ C_in ─ b1 ─┐    │             ┌─ c2 ─ C_M ─ rfout (50 ohm)
                                Q1 ─ c1 ─ C_12 ─ b2 ─ Q2
       PFSF: b1 ─ C_FB ─ R_FB ─ fb ─ L_FB ─ c1     │   shunt: b2 ─ R_F ─ C_F ─ c2
                                                   R_E to gnd
 iref1 ─ mirror 1 ─ R_B1 ─ b1          iref2 ─ mirror 2 ─ R_B2 ─ b2
```

## Results

Every figure below comes from one whole run of `signoff run signoff/lna.toml` on the extracted core: Magic's capacitance-only extraction of the drawn lna_core, with the four coils as lumped models around it. Each binding row is judged at the typical, slow and fast corners, each at both supply ends (1.08 and 1.32 V) and both temperature ends (-40 and 125 C), so "worst" is the worst of 12 points. The specification asks for input P1dB on schematic transistors at least, and it is measured on the extracted core too.

| figure | specification | worst | where | source |
|---|---|---|---|---|
| S21 at 8.7 GHz | at least 15 dB | 17.34 dB | slow, 125 C, 1.08 V | extracted |
| NF at 8.7 GHz | at most 4.5 dB | 2.99 dB | slow, 125 C, 1.08 V | extracted |
| S11, 8.4 to 9.0 GHz | at most -8 dB | -11.43 dB | slow, 125 C, 1.08 V | extracted |
| mu, 0.1 to 40 GHz | above 1 | 1.0011 (at 0.1 GHz) | fast, -40 C, 1.32 V | extracted |
| S21 change, -40 to 125 C at 1.2 V | at most 3 dB | 1.39 dB | slow | extracted |
| input P1dB | at least -25 dBm | -22.05 dBm | fast, -40 C, 1.32 V | extracted |
| supply power at typical | at most 13 mW | 10.51 mW | typ | extracted |
| tone gain, -40 dBm in transient | at least 15 dB | 17.32 dB (20.33 dB at typ) | slow, 125 C, 1.08 V | extracted |
| ringing after power-up | at most 1 mV | 3.7e-9 mV | fast, -40 C, 1.32 V | extracted |
| S21, 20 mismatch samples | at least 15 dB | 19.83 dB | typ | extracted |
| supply power, 20 mismatch samples | at most 13 mW | 11.67 mW | typ | extracted |
| NF at typical (stretch) | at most 3.5 dB | 2.14 dB | typ | extracted |
| model S21 error | at most 0.7 dB | not built | | |
| IIP3 at typical (stretch) | at least -12 dBm | not built | | |

The drawn core measures 257.5 um x 262.5 um (67,603 um2). `signoff run signoff/lna_core.toml` finds no DRC error in the kit's KLayout deck, an LVS match of all 32 devices and 9 ports, and the tone gain through the whole LNA with the core extracted at 18.76 dB or more over its three corners. The planted faults (C_FB a decade small, R_B1 drawn with width and length swapped) are both caught.

![drawn core](doc/lna_core.png)

What is not built or not met yet stands in signoff/pending, which CI prints. At 4 of the 12 points the compression step drives Q1's peak V_CE above its breakdown with the real base network, which signoff/pending lists.

## Commands

The test command, as CI runs it: the netlist and the core from source, the unit tests under pytest, then the whole sign-off of the drawn core and of the LNA.

    make test

| target | runs |
|---|---|
| make netlist | xschem netlist of lna_core into build/xschem |
| make core | layout/lna_core.tcl in Magic, Magic's DRC, then extraction and LVS (`signoff extract`) |
| make core-png | the picture of the drawn core, doc/lna_core.png |
| make typ | every bench at tt, 1.2 V and 27 C |
| make corners CORNER=slow | every bench at one corner's supply and temperature ends, with its 20 mismatch samples (typ, slow or fast) |
| make crossings | the sp bench at the device, supply and temperature crossings, on the extracted core unless NETLIST names another netlist; record in doc/crossings.txt |
| make pfsf | the input-stage sweeps behind the PFSF values; record in doc/pfsf-sweep.txt |
| make tune | the search behind R_FB, C_in, C_12, C_M and the coils; record in doc/tune.txt |
| make settled | the compression step against a 1 us hold at all 12 points, on the extracted core unless NETLIST names another netlist; record in doc/settled-compression.txt |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at every corner on the extracted core, holds each figure to the specification's limits, and plants the faults listed in signoff/lna.toml. signoff/lna_core.toml holds the drawn core to DRC, LVS and its own row, and plants the layout fault. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Tools

ngspice 45, xschem 3.4.7, Magic 8.3, KLayout 0.30, the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, GNU make and signoff. `.ci/run` installs the Python packages and the Debian packages it uses.

## Files

| path | holds |
|---|---|
| xschem/ | leaf cells lna_in, lna_out, lna_bias and lna_core above them |
| layout/ | the Magic script that draws lna_core, and its PCell, DRC and picture helpers |
| spice/lna.spice, spice/coil.spice | hand-written top level with the four coils, and the lumped coil model |
| benches/ | the ngspice testbenches sp, nf, tempco, tone, p1db and powerup |
| rfmeas/ | measurement code: Touchstone, K and mu, NF, tone gain and P1dB |
| sweeps/ | the PFSF sweeps, the tuning search, the crossings and the settled-compression check, with their runner |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | PFSF values, sweep records, design review, design notes, the core's picture |
| tests/ | unit tests, their cases and the planted faults |
