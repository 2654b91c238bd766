vsup vdds 0 {vdd}
* 6.325 mV peak behind 50 ohm is -40 dBm available
vin src 0 dc 0 sin(0 6.3246m 8.7g)
rsrc src rfin 50
rload rfout 0 50
* en through 50 ohm with 100 ps edges; each analysis sets its own waveform
.csparam venhi={vdd}
ven ens 0 pwl(0 0 1 0)
ren ens en 50
