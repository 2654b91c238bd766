# mu from 1 MHz to 40 GHz with the collector feeds

The sp bench judges mu from 0.1 to 40 GHz. Below that range, the collector feed resistors set the low-frequency load of both stages, so mu was looked at once from 1 MHz at the two points where the output is least lossy. The sp deck was run by hand on the extracted core with its sweep replaced by `sp dec 100 1meg 40g`, and mu was computed by rfmeas from the Touchstone file.

| point | least mu, 1 to 100 MHz | mu at 100 MHz | least mu, 0.1 to 1 GHz | least mu, 1 to 40 GHz |
|---|---|---|---|---|
| slow, -40 C, 1.08 V | 1 + 1.8e-6 at 1 MHz | 1.0096 | 1.0096 at 100 MHz | 1.274 at 1.91 GHz |
| fast, -40 C, 1.32 V | 1 + 1.0e-6 at 1 MHz | 1.0060 | 1.0060 at 100 MHz | 1.240 at 1.0 GHz |

mu stays above 1 at every point of the sweep and falls towards 1 only as 1 - |S22| does. At 1 MHz, mu - 1 equals 1 - |S22| to three digits (1.82e-6 and 1.03e-6), because C_M in series and L_C2 in shunt leave the output nearly lossless there, and |S21| is below 1e-5. The feeds add loss at low frequency: at 100 MHz mu is 1.006 to 1.0096, against 1.0011 before the change, when the coils' supply ends sat on the supply itself. No band with mu under 1 was found.
