# C_12 fault layout shorted with the enable drawn

The first clean-clone CI run with the enable drawn (9669f71) failed its c12_slip fault: under the patch, `signoff extract` reported the ports gnd and iref2 shorted, so model_gain gave no value and the fault could not be judged. The patch drew C_12 with 6 um plates in place of 16 um, and the floorplan placed everything right of C_12 from the plate's edge, so the stage-2 column, C_M, C_R2, switch 2 and their wiring all slid 10 um left (switch 2 from x = 224.8 to 214.8 um) while stage 1 and the enable inverter stayed put. In the flat extraction iref2 and enb both joined gnd. The exact overlap was not isolated.

The patch now keeps the 16 um plate's place: it sets c12_w to 6 but takes the footprint, the stage-2 column's position and R_F's position from a 16 um plate, so only the plate itself shrinks. Under it LVS matches, and the model bench at typ gives 7.21 dB (transistors 7.18 dB) against the 15 dB of model_gain, which the CI runs of ad9471e and 52323fc then caught.
