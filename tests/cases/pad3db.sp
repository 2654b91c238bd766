matched 3 dB pad, noise from both ports and s-parameters

.subckt pad3db p1 p2
r1 p1 mid 8.5499
r2 mid p2 8.5499
r3 mid 0 141.93
.ends

* driven from port 1
vin1 src1 0 dc 0 ac 1
rs1 src1 a1 50
xfwd a1 rfout1 pad3db
rl1 rfout1 0 50 noisy=0

* driven from port 2
vin2 src2 0 dc 0 ac 1
rs2 src2 a2 50
xrev rfout2 a2 pad3db
rl2 rfout2 0 50 noisy=0

* s-parameter ports
vp1 b1 0 dc 0 ac 1 portnum 1 z0 50
vp2 b2 0 dc 0 ac 1 portnum 2 z0 50
xsp b1 b2 pad3db

* run the whole deck at 290 K: in ngspice 45 .noise a resistor's own temp=
* gives it a noise temperature 27 K too high
.temp 16.85

* klu refuses .noise
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout1) vin1 lin 1 8.7g 8.7g
wrdata pad3db_fwd.dat inoise_spectrum
noise v(rfout2) vin2 lin 1 8.7g 8.7g
wrdata pad3db_rev.dat inoise_spectrum
sp lin 31 8g 10g
let Rbase = 50
wrs2p pad3db.s2p
.endc
.end
