# Series resonance moved up to 1.1 GHz

With the ballast R_B1 cut to 540 ohm, the bare input stage's negative real part at b1 starts at 2.12 GHz at slow (2.30 GHz at typ), where it started at 0.77 GHz behind the 2.1 kohm ballast. The ballast's lower resistance loads b1 below the band. f_ser had been placed at 0.70 GHz, which needed 14.4 pF of C_FB in four 49 um plates, and those plates put about 100 fF of Metal5 bottom plate on fbm.

Fix: f_ser is 1.1 GHz, within the plan's range and a factor of 1.9 below the band. L_FB is 3.78 nH and C_FB is four 30 um plates (5.4 pF), the largest plate that Magic's MIM generator draws without slotted top metal. The bottom-plate load on fbm falls to about 40 fF. `make pfsf` records the sweep and the values.
