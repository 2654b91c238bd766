# Turn-on slower than 200 ns without a turn-on path

The enable as built (an inverter and one sg13_lv_nmos switch on each mirror's reference node) turns the stages off within 50 ns and holds them under 3 nA, but the gain comes back too slowly. On the schematic, with the enable bench at the 12 points of `signoff sim signoff/lna.toml enable --corner CORNER --schematic --samples 0`, t_on_ns lies between 201 ns (fast, 125 C, 1.08 V) and 363 ns (slow, -40 C, 1.32 V), against the 200 ns of the turn_on row. Every point misses.

The cause is the stage-1 bias. When en rises, the 77.7 to 130 uA reference first charges about 12 pC into the reference node, b1, C_in and C_FB (C_FB's voltage moves by about vdd), which takes 110 to 150 ns at slow, -40 C. b1 then closes its last tens of millivolts with a time constant of 60 to 75 ns, because below about 200 MHz vc1 follows I_C1 through R_C1 and C_V1, so C_FB is Miller-multiplied at b1 (about 92 pF) behind the mirror's own impedance. The gain is within 0.1 dB once I_C1 is within about 5 %, which is 1 mV at b1.

Three circuits were simulated at slow, -40 C, 1.08 V. The first is the one built, run by the enable bench on the schematic. The other two were run by hand on the extracted core of the release with the enable devices added to its netlist (not drawn), and neither went into the design.

| attempt | what was tried | t_on |
|---|---|---|
| 1 | inverter and reference switches alone (the circuit as built) | 356 ns |
| 2 | a PMOS across R_B1 and, at 1/25 of its width, across the reference's base resistor, so the mirror stays balanced, released by an ideal gate ramp at 100 or 150 ns, with an ideal 500 uA, 15 ns current pulse into the reference node | 248 to 259 ns (356 ns without the pulse) |
| 3 | a servo that holds vc1 at a replica of its final value during a window after en rises. The replica is one npn13G2 emitter fed from the reference node through 27 kohm, with 6.5 kohm from vdd, so that its collector sits where vc1 will settle | 42 ns with an ideal transconductance into b1 or the reference node; 325 ns with transistors |

Attempt 2 shortens the charge but not the tail, whose time constant is set by the reference device's own 1/g_m (about 260 ohm at 77.7 uA) times the Miller capacitance, which the bypass does not remove. Attempt 3 removes the tail, because with vc1 held the Miller multiplication is gone and C_FB is charged to its final voltage before the servo lets go, and the release moved vc1 by only 1 mV. Its transistor versions failed in two ways. A five-transistor OTA driving b1 both ways has a second equilibrium with every device off (vc1 and the replica both at vdd, the servo sinking the reference current through R_B1), and it stayed there. An OTA driving a source-only PMOS into b1 has a systematic offset of 5, 15 and 55 mV at vc1 (slow, typ, fast), and it did not start, because the replica stays at vdd until the reference node rises, which R_B1 still holds back. A third version, run on the drawn core with the enable, pulled the replica 1 uA below vdd so that the all-off state is no equilibrium and let the OTA drive b1 both ways. It gave 158 ns at fast, 125 C, 1.32 V but 363 ns at slow, -40 C, 1.08 V, where the OTA's NMOS pair sits in triode with both inputs near vdd until the reference node has risen, and the replica settled 40 mV above vc1 at fast (10 % of the drop across R_C1).

A servo with a start-up that lifts the reference node first (for example a timed current into it, or R_B1's reference end held apart from b1 during the window) and a two-stage amplifier with more gain is the next step. turn_on stands in signoff/pending until then.

After the noise retune (R_B1 1.62 kohm, f_ser moved to 1.6 GHz with C_FB halved, time constant 83 ns at slow, -40 C, 1.08 V by `make tau`), the circuit without a turn-on path gives t_on of 227 to 382 ns at the four slow points (`signoff sim signoff/lna.toml enable --corner slow` on the extracted core). Halving C_FB offsets the larger ballast, so the tail is as long as before the retune, and the row still needs a turn-on path.
