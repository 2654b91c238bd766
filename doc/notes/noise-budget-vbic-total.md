# Noise budget short of its sum by the VBIC substrate resistance

The first run of `make noise` stopped at typical because the noise sources of every npn13G2 summed to about 1e-5 more than the device total that ngspice printed beside them. ngspice 45 prints the noise of the VBIC substrate resistance (rs) among the device's sources but adds it to neither the device total nor onoise_spectrum, and the difference equalled that source to four digits. Its share is about 3e-6 of F - 1 at typical.

Fix: the budget leaves rs out as ngspice does, and build/noise/blocks.txt says so. If a later ngspice counts it, the check of each device's sources against its total fails again.

The PSP model of the enable's MOS devices prints two sources under one name (flicker), so a repeated name is added in power rather than overwritten.
