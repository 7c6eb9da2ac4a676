* lfc_comparator decision delay: INP held a fixed step below VTHRESH while both phases decide
.include corner.inc
.include cells.spice

xdut inp vth phi1 phi2 ibias trip vdd 0 lfc_comparator
vvdd vdd 0 {vdd}
vth vth 0 {vthresh}
vinp inp 0 {vthresh-step}
ib ibias 0 1u
ctrip trip 0 20f
vphi1 phi1 0 pulse(0 {vdd} 15n 5n 5n 450n 1u)
vphi2 phi2 0 pulse(0 {vdd} 515n 5n 5n 450n 1u)
vpace pace 0 pulse(0 1 13n 2n 2n 483n 500n)
rpace pace 0 1k

.control
set num_threads=1
save v(phi1) v(trip) v(vdd)
tran 0.1n 4u
let half = v(vdd)[0] / 2
meas tran enable when v(phi1)=$&half rise=3
meas tran decided when v(trip)=$&half rise=1 td=2u
let delay_ns = (decided - enable) * 1e9
print delay_ns
.endc
.end
