# The model's IIP3 was 2 to 3 dB below the transistors'

The first model took each stage's third-order coefficient from a base sweep at its bias, with R_E in place for stage 2, referred each stage's IIP3 to the source through the linear network, and added the stages in phase. The model bench at typ on the extracted core gave -13.76 dBm, where two -35 dBm tones in transient on the same netlist gave -11.35 dBm. Over the 12 points of `make record` the model lay 1.8 to 2.9 dB below the transistors every time.

The cause was the second-order mixing that this sum leaves out. The second-order collector currents at 2 f1 and f1 - f2 flow through the network, return to the base-emitter voltage through R_E, the shunt feedback and the PFSF branch, and mix with the fundamental into the third-order product. The degenerated base sweep also counted R_E as pure resistance at every frequency.

The fix is the nonlinear-current method over the model's own network, with the coefficients of each array alone (collector and emitter held) and the feedback left to the network. A unit test checks it against the closed form of a resistively degenerated stage, c3 = (g3 (1 + g1 R) - 2 g2^2 R) / (1 + g1 R)^5. At typ the model now gives -12.54 dBm against -11.35 dBm, and over the 12 points it lies 0.76 to 1.43 dB below the transistors. What is left out is listed in doc/model.md. The specification's stretch row (-12 dBm at typical, from the model) is missed by the model and met by the transistors. A stretch row gates nothing, so it was not taken further.
