# A firmer RF ground on vdd was tried and not taken

vdd reaches the coils' supply ends through the bond wire (1 nH, 0.5 ohm), with 2 pF of undamped MIM and the damped 20 pF branch on chip, so it is not an AC ground at 8.7 GHz. The undamped MIM was enlarged from 36 um (2 pF) to 60 um (5.4 pF) and 85 um (10.8 pF) in hand runs of the sp bench on the schematic with the loads of sweeps/wire_loads.txt, at the five points that `make tune` uses. S21 rose by 0.05 dB at most, and the worst S11 (slow, 125 C, 1.08 V) moved from -10.73 to -10.91 dB. The gain is too small for up to 8000 um2 more MIM, so the undamped MIM stays at 36 um and the model must carry the supply network instead.
