* dockradar-lna power-up on the on-chip reference, no input
.include ../spice/lna.spice

* the nets that the shared analysis probes, and its run
.control
set lna = xsb.xlna
set iref1 = xsb.iref1
set iref2 = xsb.iref2
set run_end = "5u"
set max_step = "2n"
save v.xsb.vref1#branch v.xsb.vref2#branch v(tsense) i(vrlong) i(vrshort)
.endc
.include common/powerup.spice

* rppd sheet resistance at the corner and the run's temperature, for the references' target, from two
* 20 um wide replicas whose difference cancels the contacts and heads
xrlong rl 0 0 rppd w=20e-6 l=200e-6 m=1 b=0
xrshort rs 0 0 rppd w=20e-6 l=100e-6 m=1 b=0
vrlong rl 0 10m
vrshort rs 0 10m
btemp tsense 0 v=temper
xsb rfin rfout vdd 0 en lna_selfbiased

* steps up to 2 ns while the reference starts, near 50 ps over the ring window (the last 0.2 us); the step
* control follows this idle, lossless 2.9 GHz tank once it is kicked at the window's start. Breakpoints
* would also hold the step, but each one restarts the integration with a backward-Euler step, which damps
* a ring.
lfine fine 0 1n
cfine fine 0 3p
ikick 0 fine pulse(0 1m 4.8u 10p 10p 10p 1)

* reference start-up, from the supply ramp's end until both currents stay within 1 % of
* 100 uA x (T + 273.15)/300.15 x 260 ohm/rsh
.control
let ramp_end = 2n
let rsh = (10m/abs(i(vrlong)) - 10m/abs(i(vrshort)))*20/100
let target = 100u*(v(tsense) + 273.15)/300.15*260/rsh
let error1 = abs(i(v.xsb.vref1)/target - 1)
let error2 = abs(i(v.xsb.vref2)/target - 1)
let error = error1 + (error2 gt error1)*(error2 - error1)
let last = length(error) - 1
let iref1_ua = i(v.xsb.vref1)[last]*1e6
let iref2_ua = i(v.xsb.vref2)[last]*1e6
let target_ua = target[last]*1e6
let rsh_ohm = rsh[last]
print iref1_ua iref2_ua target_ua rsh_ohm

* a reference that never started leaves a quiet amplifier, whose ring would pass
if ic1 < 1m or ic1 > 5m or ic2 < 3m or ic2 > 12m
  echo "error: operating point out of range at the run's end"
  quit 1
end

* largest step over the ring window
let steps = time[1,last] - time[0,last - 1]
let late = time[1,last] gt ring_from
let ring_step_ps = vecmax(steps*late)*1e12
print ring_step_ps
if ring_step_ps > 60
  echo "error: steps over 60 ps in the ring window, too coarse to read a ring"
  quit 1
end
if error[last] >= 0.01
  echo "powerup_sb: a reference is not within 1 % of its target at the run's end, so t_start_us is 999"
  let t_start_us = 999
else
  let t_settled = -1
  meas tran t_settled when error=0.01 cross=last
  if t_settled < 0
    echo "error: no crossing of the 1 % window"
    quit 1
  end
  if t_settled > ring_from
    echo "error: the references settle inside the windows"
    quit 1
  end
  let t_start_us = (t_settled - ramp_end)*1e6
  if t_start_us < 0
    let t_start_us = 0
  end
end
print t_start_us
.endc
.end
