# The model's IIP3 was 2 to 3 dB below the transistors'

The first model took each stage's third-order coefficient from a base sweep at its bias, with R_E in place for stage 2, referred each stage's IIP3 to the source through the linear network, and added the stages in phase. The model bench at typ on the extracted core gave -13.76 dBm, where two -35 dBm tones in transient on the same netlist gave -11.35 dBm. Every figure of this note is taken with the tones 200 MHz apart (8.6 and 8.8 GHz). Over the 12 points of `make record` the model lay 1.8 to 2.9 dB below the transistors every time.

One cause was the second-order mixing that this sum leaves out. The second-order collector currents at 2 f1 and f1 - f2 flow through the network, return to the base-emitter voltage through R_E, the shunt feedback and the PFSF branch, and mix with the fundamental into the third-order product. The degenerated base sweep also counted R_E as pure resistance at every frequency.

The first fix was the nonlinear-current method over the model's own network, with the coefficients of each array alone (collector and emitter held) and the feedback left to the network. A unit test checks it against the closed form of a resistively degenerated stage, c3 = (g3 (1 + g1 R) - 2 g2^2 R) / (1 + g1 R)^5. At typ the model then gave -12.54 dBm against -11.35 dBm, and over the 12 points it lay 0.76 to 1.43 dB below the transistors.

Two more mechanisms were tried by hand at typ and not taken, because neither moved the figure by more than 0.2 dB: the collector-emitter voltage as a second control (a 2D sweep, -12.49 dBm), and the nonlinear C_pi and C_mu taken from the hybrid-pi fit at bias steps of 10 mV and 100 mV (-12.64 dBm).

The remaining cause was self-heating in the base sweep. The DC sweep lets each device's thermal node follow the collector power, which adds a thermal part to g1, g2 and g3 (g1 of Q1 read 92.0 mS, against 89.1 mS in the 8.7 GHz fit). At RF the thermal node cannot follow. The sweep now turns self-heating off (selft=0) and holds each device at its own temperature rise in the amplifier's operating point (dtemp, 0.86 K for Q1 and 1.58 K for Q2 at typ). g1 of Q1 then reads 89.1 mS, and the model's IIP3 at typ is -11.53 dBm against -11.35 dBm from the transistors.

The transistors' figure itself moves with the tone power, from -11.15 dBm at -45 dBm per tone to -11.35 dBm at -35 dBm and -11.55 dBm at -30 dBm (hand runs at typ), so fifth-order terms still add about 0.2 dB at the bench's -35 dBm. What the model still leaves out is listed in doc/model.md.
