# Turn-on on the on-chip reference

On lna_selfbiased the enable bench gives t_on_ns of 345.95 to 397.95 ns over the 12 points (`signoff sim signoff/lna.toml enable_sb --corner CORNER --samples 0`, extracted core with the schematic of lna_ref as of its merge at fd818bf). At nine points the gain is still outside the 0.1 dB and 1 degree window near the end of the 400 ns record, so 397.95 ns is a lower bound there. The bench's own references give 290.95 ns at typ, 1.2 V, 27 C, which keeps turn_on pending already (doc/notes/turn-on-path.md).

The reference adds a second slow process. While en is low the enable's switches hold both reference nodes near 35 mV, and lna_ref delivers 101.7 and 102.7 uA into them at typ, 1.2 V, 27 C. When en rises the nodes climb to 0.77 and 0.89 V within about 100 ns, and the drains of the 800 um output PMOS pull the shared gate line up through their gate-drain capacitance. The source-gate voltage falls from 434.6 to 426.3 mV, and the outputs drop by 12 to 20 % (85.3 and 82.3 uA at their lowest among the samples read). The cell's loop then restores the gate line slowly. At 399 ns the gate is still 1.3 mV short, the outputs read 94.0 and 100.5 uA, and I_C1 is 2.01 mA against 2.50 mA settled. These figures come from a hand run of the bench's turn-on transient alone, in a copy of the typ run folder, with the gate line and the references written out. The same run gives the same t_on as the whole bench, so the deck's several analyses do not cause it.

No fix is in this branch, since the LNA's circuit and lna_ref are not changed here. The kick could be avoided by holding each reference node near its on-state voltage while en is low (a diode-connected replica in place of the switch to gnd), by isolating lna_ref's outputs from the node swing (a cascode at each output), or by a loop with more bandwidth at the gate line. turn_on_sb stands in signoff/pending with the bench-biased turn_on.

The first cut of lna_ref (e0a3b10) did not start within 5 us after the 1 ns supply ramp at slow, 125 C at both supply ends and at typ, 125 C, 1.08 V (0.16, 0.26 and 6.5 uA at the run's end in powerup_sb), while sp_sb's operating point found the running state there. The start-up sense that lna_ref has since been given (5941073) starts it within 0.74 to 1.31 us at all 12 points of powerup_sb. powerup_sb now fails its run when the stage currents at the run's end are out of the other benches' range, because an amplifier whose reference never started is quiet and would pass the stability row.
