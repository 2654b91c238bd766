# Stage-1 mirror ran at 59 mA

The first DC run gave 11.8 mA in each Q1 device and 1.1 V on the reference node. The resistor meant to raise the mirror-1 ratio by 4 % was drawn as rppd 1 um x 1 um, which is 328 ohm, where about 10 ohm was meant. The reference then ran at a far lower density than Q1.

Fix: the resistor is rsil 2 um x 1.7 um (10.4 ohm). I_C1 is 2.50 mA at typical. The same run showed that the mirror-2 emitter resistor moves I_C2 the other way round from the first guess (a larger reference resistor raises I_C2), and it was set to 558 ohm for 6.0 mA.
