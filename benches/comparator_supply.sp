* lfc_comparator supply current during a conversion: mean over four clock periods of no decisions
xdut inp vth phi1 phi2 ibias trip vdd 0 lfc_comparator
vvdd vdd 0 {vdd}
vth vth 0 {vthresh}
ib ibias 0 1u
ctrip trip 0 20f

* The node sits above the threshold for all but the last decision of a conversion (about
* 110 of them at 50 nA), so the decisions that find it 20 mV above stand for the whole.
vinp inp 0 {vthresh + 0.02}

* phases and pacers as in benches/offset.sp, with a 40 ns gap
vphi1 phi1 0 pulse(0 {vdd} 15n 5n 5n 450n 1u)
vphi2 phi2 0 pulse(0 {vdd} 515n 5n 5n 450n 1u)
vpace pace 0 pulse(0 1 13n 2n 2n 453n 500n)
rpace pace 0 1k
vpace2 pace2 0 pulse(0 1 16n 1n 1n 1p 500n)
rpace2 pace2 0 1k
vpace3 pace3 0 pulse(0 1 471n 1n 1n 1p 500n)
rpace3 pace3 0 1k
vpace4 pace4 0 pulse(0 1 25n 5n 5n 5n 500n)
rpace4 pace4 0 1k

* The first period settles from the operating point and is not counted. The current
* includes the 1 uA that IBIAS sinks through the bias diode.
.control
set num_threads=1
save vvdd#branch v(trip)
tran 1u 5u
meas tran charge integ vvdd#branch from=1u to=5u
let idd_ua = -charge / 4u * 1e6
meas tran trip_max max v(trip) from=1u to=5u
print idd_ua
print trip_max
.endc
.end
