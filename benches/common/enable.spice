.control
save v(src) v(rfout) l.{$lna}.xlc1.lcoil#branch l.{$lna}.xlc2.lcoil#branch
set wr_singlescale
set wr_vecnames
let hi = venhi

* reference: en held high from the start
alter @ven[pwl] = [ 0 $&hi 1 $&hi ]
tran 2p 20n 0 10p
wrdata enable_ref.dat v(src) v(rfout)

* turn-on from the off state; the stage-1 bias settles with a tail near 75 ns at slow, -40 C
* 10 ps steps move t_on by 3 ns and t_off by 0.04 ns against 5 ps at slow, -40 C, 1.08 V, for two thirds of the time
alter @ven[pwl] = [ 0 0 2n 0 2.1n $&hi ]
tran 2p 400n 0 10p
wrdata enable_on.dat v(src) v(rfout)

* turn-off from the on state
alter @ven[pwl] = [ 0 $&hi 2n $&hi 2.1n 0 ]
tran 2p 60n 0 10p
wrdata enable_off.dat i(l.{$lna}.xlc1.lcoil) i(l.{$lna}.xlc2.lcoil)
.endc
