# Enable toggled under a large tone, and power-up with en low

Once, outside CI, `python3 -m sweeps.enable_once` ran sweeps/enable_toggle.sp on the extracted core with the enable drawn, at slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 125 C). The record is doc/enable-toggle.txt. The first run toggles en at 10 MHz (50 ns high, 50 ns low, 100 ps edges through 50 ohm) for 1 us under a -20 dBm tone at 8.7 GHz. The second ramps the supply in 1 ns with en low and raises en at 500 ns, with no tone.

Every period of the toggle repeats the one before it to four digits from the second period on, at both corners, so the circuit has no stuck state and no state that builds up from period to period. With en low the stage currents fall to 3.4 uA (slow) and 1.1 uA (fast) at the end of each 50 ns low half, still on their way down (the enable bench puts the settled off current at 0.003 uA or less), and the output carries only the tone leaking through the off amplifier (2.5 and 2.1 mV) with 0.0004 mV rms left after a fit of the tone and its second and third harmonics, so nothing oscillates. A 50 ns high half is far shorter than the turn-on time (doc/notes/turn-on-path.md): stage 1 does not turn on at all at slow and reaches 0.93 mA of its 3.4 mA at fast, while stage 2 is on in both. At fast the output near the end of each high half leaves 8.8 mV rms beside a 117 mV tone after the same fit. The stage-1 current still rises through that window and the amplifier is driven near its compression point, and the residual was not broken down further.

After power-up with en low both stage currents are zero and the output and on-chip supply are quiet. Raised at 500 ns, en brings both stages to the currents of the powerup bench (1.92 and 4.68 mA at slow, 3.38 and 8.03 mA at fast), and over the last 100 ns the output moves by 0.0002 mV peak to peak or less and the on-chip supply by 0.014 mV.
