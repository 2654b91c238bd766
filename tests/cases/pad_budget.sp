matched 3 dB pad, its noise by resistor

.subckt pad3db p1 p2
r1 p1 mid 8.5499
r2 mid p2 8.5499
r3 mid 0 141.93
.ends

vin src 0 dc 0 ac 1
rsrc src a 50
xpad a out pad3db
rload out 0 50 noisy=0

* run the whole deck at 290 K: in ngspice 45 .noise a resistor's own temp=
* gives it a noise temperature 27 K too high
.temp 16.85

* klu refuses .noise
.options sparse

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
noise v(out) vin lin 1 8.7g 8.7g 1
setplot noise1
wrdata pad_budget.dat inoise_spectrum
print all > pad_budget.txt
.endc
.end
