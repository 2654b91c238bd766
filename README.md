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

Every figure below comes from one whole run of `signoff run signoff/lna.toml`, on the schematic: the xschem netlist of lna_core with estimated wire loads, since the core is not drawn yet. Each binding row is judged at the typical, slow and fast corners, each at both supply ends (1.08 and 1.32 V) and both temperature ends (-40 and 125 C), so "worst" is the worst of 12 points.

| figure | specification | worst | where | source |
|---|---|---|---|---|
| S21 at 8.7 GHz | at least 15 dB | 17.33 dB | slow, 125 C, 1.08 V | schematic |
| NF at 8.7 GHz | at most 4.5 dB | 2.55 dB | slow, 125 C, 1.08 V | schematic |
| S11, 8.4 to 9.0 GHz | at most -8 dB | -13.0 dB | slow, 125 C, 1.08 V | schematic |
| mu, 0.1 to 40 GHz | above 1 | 1.0005 (at 0.1 GHz) | fast, -40 C, 1.08 V | schematic |
| S21 change, -40 to 125 C at 1.2 V | at most 3 dB | 1.36 dB | slow | schematic |
| input P1dB | at least -25 dBm | -21.19 dBm | typ, -40 C, 1.32 V | schematic |
| supply power at typical | at most 13 mW | 10.46 mW | typ | schematic |
| tone gain, -40 dBm in transient | at least 15 dB | 17.32 dB (20.01 dB at typ) | slow, 125 C, 1.08 V | schematic |
| ringing after power-up | at most 1 mV | 0.00054 mV | slow, -40 C, 1.32 V | schematic |
| S21, 20 mismatch samples | at least 15 dB | 19.45 dB | typ | schematic |
| supply power, 20 mismatch samples | at most 13 mW | 11.47 mW | typ | schematic |
| NF at typical (stretch) | at most 3.5 dB | 1.75 dB | typ | schematic |
| model S21 error | at most 0.7 dB | not built | | |
| IIP3 at typical (stretch) | at least -12 dBm | not built | | |

What is not built or not met yet stands in signoff/pending, which CI prints.

## Commands

Run every bench at the typical corner, each through `signoff sim`:

    make typ

Test: the measurement code's unit tests under pytest, then the whole sign-off run.

    make test

`make corners CORNER=slow` (or fast) runs every bench at another corner, and `make pfsf` runs the input-stage sweeps behind the PFSF values and rewrites doc/pfsf-sweep.txt.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at every corner, holds each figure to the specification's limits, and plants the faults listed in signoff/lna.toml. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Tools

ngspice 45, xschem 3.4.7, the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, GNU make and signoff. `.ci/run` installs the Python packages and the Debian packages it uses.

## Files

| path | holds |
|---|---|
| xschem/ | leaf cells lna_in, lna_out, lna_bias and lna_core above them |
| spice/lna.spice, spice/coil.spice | hand-written top level with the four coils, and the lumped coil model |
| benches/ | the ngspice testbenches sp, nf, tempco, tone, p1db and powerup |
| rfmeas/ | measurement code: Touchstone, K and mu, NF, tone gain and P1dB |
| sweeps/ | the input-stage sweeps behind the PFSF values |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | PFSF values, design review, design notes |
| tests/ | unit tests, their cases and the planted faults |
