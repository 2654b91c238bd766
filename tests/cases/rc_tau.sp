* single pole of 1 kohm and 80 pF, tau 80 ns
iin 0 node dc 0 ac 1u
rsense node sense 1k
vsense sense 0 0
c1 node 0 80p
.control
ac dec 50 10k 1g
let ic1 = abs(i(vsense))
set wr_singlescale
set wr_vecnames
wrdata rc_tau.dat ic1
.endc
.end
