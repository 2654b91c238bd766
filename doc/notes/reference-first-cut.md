# On-chip reference, first cut

## Injector leakage

With a thin-oxide sg13_lv_nmos (1 um by 1 um) as the start-up injector, the injector passed 40 nA at fast, 125 C with its gate at 0 V, against the 10 nA start-up row. The injector is now a sg13_hv_nmos of the same size, which leaks 15 pA there and still sinks 13.7 uA at slow, -40 C, 1.08 V with its gate at the supply. The ref_start bench reads 7 pA through gnd_start at typical, 125 C, 1.32 V on the schematic.

## Second operating state

A resistor from the dense group's node to gnd was tried to bend the current up at hot, where the rppd body's +170 ppm/K pulls it below PTAT. Sized at 52 kohm it takes most of the branch current, and the cell settled with the dense node at 0.33 V and the injector still on (2.9 uA through it at typical). For a correction of a few percent the resistor would need about 1 Mohm of rppd. It was removed, and the cell has no curvature correction.

## Second analysis in one deck

A DC sweep after a transient, or a transient after a DC sweep, gives wrong currents in this kit: a supply sweep of the held reference read 133.9 uA at 1.08 V and 97.4 uA at 1.32 V after a transient, against 99.3 and 102.3 uA alone, and a transient after the sweeps never started the cell. Each reference deck therefore runs one analysis: benches/ref.sp the temperature sweep, benches/ref_supply.sp the supply sweep, and benches/ref_start.sp one transient with two copies of the LNA and its reference, one for each ramp.

## Temperature sweep at fast

At fast the operating point at -40 C fails from scratch ("timestep too small"). The sweep runs from 125 C down to -40 C, each point starting from the last.

## Open: the 1 % start window

ref_start judges both outputs against 100 uA x (T + 273.15)/300.15 x 260 ohm/rsh_rppd within 1 %. At typical, 27 C, 1.2 V the outputs are 100.4 and 99.4 uA (benches/ref.sp, schematic), but at the row's four points they leave the window. The second output sits on mirror 2's node, about 0.12 V above mirror 1's, and with 0.14 to 0.4 V across the output PMOS their currents differ by about 1 %. The rppd contacts do not follow rsh_rppd, and the rppd body's temperature coefficient is uncorrected. The row reads 999 us where an output stays outside the window at the run's end.
