# Shared analyses moved the powerup figures

The benches sp, nf, tone, enable and powerup and their counterparts on lna_selfbiased share one analysis each, in benches/common. A deck sets the nets that the analysis probes in a short control block of its own (`set lna = xlna`), then includes the shared file, whose sources and control block follow. ngspice runs control blocks in the order of the text, and signoff inlines the includes (checked on the run folders' run.sp).

The first version of the shared powerup moved ring_rfout from 2.3421e-10 to 2.3476e-10 V and ring_mv from 0.0038744 to 0.0038743 mV at typ, 1.2 V, 27 C (`signoff sim signoff/lna.toml powerup`, extracted core), with the other figures unchanged. Two things caused it, each on its own enough to move the ring in its fifth digit, because the ring is the bias settling at c1 read to microvolts.

- The run's length and largest step were passed as numbers (`let run_end = 1u`, then `tran 10p $&run_end 0 $&max_step`). ngspice writes such a value back as `1.000000e-06`, which parses to a double one ulp away from `1u`, so every timestep moved. Passed as quoted strings (`set run_end = "1u"`, `tran 10p $run_end 0 $max_step`), the line is the same text as before.
- Moving the amplifier's instance ahead of the sources reorders the matrix. The instance line now follows the include in every deck, so the elements keep their old order.

With both, the run logs of sp, nf, tone, powerup and enable at typ, 1.2 V, 27 C print the same measures to seven digits as before the change, and lna.s2p is the same to the last digit.

sim.run inlines a bench's includes from its own folder, so that the sweeps which edit a bench's text (the model's noise sweep, make tune's parameters and make noise's device summary) still find the analysis. make noise now adds its summary before the last `.endc`, which follows the noise analysis.
