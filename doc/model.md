# Python model

The model (model/) rebuilds the LNA at one corner from block simulations made at that same corner, and sets its S21, noise figure and IIP3 beside those of the extracted transistors. `python3 -m model` is the command of the sign-off's model bench, which runs it at typ, slow and fast through signoff's corner header and the extracted core. The specification's model row holds the model's S21 at 8.7 GHz within 0.7 dB of the transistors', and its stretch row takes IIP3 at typical from the model.

## Block simulations

Every run below uses the corner's header and the extracted core (model/extract.py). No value is carried over from an earlier run.

| run | what the model takes from it |
|---|---|
| operating point of the whole amplifier | the voltage of every net of the core |
| each npn13G2 array alone, as drawn, held at its node voltages | Y at 0.1 and 8.7 GHz, I_B and I_C |
| one of each drawn cap_cmim, rppd and rsil size, alone | Y at 8.7 GHz |
| the Q1 and Q2 arrays, base swept 40 mV either side of its bias, collector and emitter held, self-heating off and each device at its own temperature rise in the amplifier | i_c(v_be), fitted to fifth order about the bias |
| the sp and nf benches and a two-tone transient with tones 200 MHz apart (benches/twotone.sp) | the transistors' S-parameters, NF and IIP3 |

The arrays are Q1 (five Nx = 10), Q2 (six Nx = 10) and both references. The extracted netlist also gives every wiring and MIM plate capacitance, which the model takes as they are.

## Stage

Each array is a hybrid-pi (model/stage.py): r_b into an inner base, r_pi and C_pi to the emitter, C_mu to the collector, g_m with a transit delay tau, r_o, and CJCP from the collector to the substrate. The values are fitted to the array's Y at 8.7 GHz. r_b is chosen so that the inner two-port's feedback is a pure capacitance, and the other values are then read from the inner Y (C_mu = -Im(Y12)/w), so the stage matches the array's Y exactly at 8.7 GHz. The r_pi listed for the PFSF section is 1/Re(Y11) at 0.1 GHz. The noise sources are the thermal noise of r_b and the shot noise 2qI_B and 2qI_C, taken as uncorrelated. The bench prints each stage array's own F_min and R_N at 8.7 GHz (at typ, 0.34 dB and 7.3 ohm for Q1, 0.31 dB and 3.8 ohm for Q2).

## Network

model/nodal.py is nodal analysis over admittances, with each element's thermal noise at the corner's temperature. model/network.py holds what the arrays see, and model/cascade.py adds the arrays (both stages and both mirrors' references) and cascades them. The network holds:

- both mirrors' ballasts (R_B1, R_B2) and decoupling,
- each drawn MIM as its capacitance and series resistance, and each rppd and rsil as its resistance with its end capacitances, all fitted at 8.7 GHz from the block simulations (C_in, C_FB, R_FB, C_12, R_F, C_F, R_E, C_M, the decoupling and the damping resistor),
- every capacitance of the extracted netlist, which holds the wiring and the MIM bottom plates,
- the four coils, each with R = 2 pi 8.7 GHz L / 12 and 5 fF per nH at each end,
- the bond wire and pad (1 nH, 0.5 ohm) from an ideal supply, so that vdd is shared by both collector coils.

S-parameters come from the network reduced to rfin and rfout with 50 ohm ports.

## Noise

The noise figure is cascaded by Friis over five two-ports: the input network (rfin to b1), stage 1 (b1 to c1, with Q1, the PFSF branch, L_C1 and the stage-1 mirror), the interstage C_12 (c1 to b2), stage 2 (b2 to c2, with Q2, R_E, R_F and C_F, L_C2 and the stage-2 mirror) and the output C_M (c2 to rfout). For each, the short-circuit noise correlation is turned into its chain form, which gives F_min, R_N and Y_opt, and F = F_min + (R_N / Re Y_S) |Y_S - Y_opt|^2 at the output admittance of the blocks before it. The supply network is copied into both stages, so the coupling of the stages through vdd is left out of the noise figure (it is in S21). Wiring capacitances that join two blocks, a few femtofarads in all, are left out too.

## Third order

Each stage array's i_c = g1 x + g2 x^2 + g3 x^3, with x its inner base to emitter voltage, comes from the base sweep. The sweep is isothermal, because at RF the devices' thermal nodes cannot follow the signal, while a DC sweep with self-heating adds a thermal part to every coefficient (doc/notes/model-iip3.md). IIP3 follows by nonlinear currents: two tones at 8.6 and 8.8 GHz (200 MHz apart, as in the two-tone transient) are solved through the linear network, the second-order collector currents at 2 f1 and f1 - f2 are solved through it again, and the third-order current at 2 f1 - f2 (the cubic term and the second-order products mixed back) gives the product at rfout. Emitter degeneration, the shunt feedback of stage 2 and the PFSF branch act through the network. The nonlinear capacitances, the base current and the collector voltage's own nonlinearity (avalanche and Early effect) are left out.

## Agreement

From `make record` (doc/record/), model against the extracted transistors at the nominal point of each corner:

| corner | S21 at 8.7 GHz, transistors / model | largest S21 difference, 1 to 20 GHz | NF at 8.7 GHz, transistors / model | IIP3 at 200 MHz spacing, transistors / model |
|---|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 19.87 / 19.95 dB | 0.13 dB | 1.68 / 1.56 dB | -13.95 / -13.72 dBm |
| slow (ss, 1.08 V, -40 C) | 18.03 / 18.12 dB | 0.16 dB | 1.48 / 1.35 dB | -14.51 / -14.49 dBm |
| fast (ff, 1.32 V, 125 C) | 21.34 / 21.42 dB | 0.10 dB | 1.99 / 1.88 dB | -12.83 / -12.26 dBm |

The largest S21 difference over the whole sweep lies at 0.1 GHz (0.25 dB at typ, 0.31 dB at slow), where the gain is far below its in-band value and the hybrid-pi fitted at 8.7 GHz is not meant to hold. Over the 12 points of doc/record/iip3.csv, at the same spacing, the model's IIP3 lies between 0.04 dB below and 2.23 dB above the transistors' (doc/notes/model-iip3.md). The difference stays under 0.38 dB at -40 C and grows at 125 C, most at 1.08 V (2.23 dB at slow, 2.01 dB at typ, 1.83 dB at fast), where the collector feeds leave Q1's base-collector junction forward biased at its operating point (on the released core by 76 mV at slow, 47 mV at typ and 9 mV at fast, from the model bench's operating point; not measured again after the noise retune). At 125 C that junction conducts far more than at -40 C, where slow, 1.08 V had Q1 forward by 46 mV on the released core and the model is within 0.02 dB. The collector voltage's own nonlinearity, which the model leaves out, then adds to the transistors' third order.

`make model` runs the model bench at typ and prints its figures beside the transistors'. It also times one model evaluation (S-parameters at the 400 points of the sp bench, the noise cascade and IIP3) against the sp bench's transistor run from the same command. In one run of `make model` the model took 0.10 s and the transistor AC run 0.33 s, a ratio of 0.30. Both times are wall time on one thread, and the transistor run includes ngspice loading the kit.

