* lfc_comparator offset: INP ramps down slowly across VTHRESH while both phases decide
xdut inp vth phi1 phi2 ibias trip vdd 0 lfc_comparator
vvdd vdd 0 {vdd}
vth vth 0 {vthresh}
ib ibias 0 {ibias}
ctrip trip 0 20f

* 0.5 mV per decision from +30 to -30 mV, then a drop that any working comparator sees
vinp inp 0 pwl(0 {vthresh+0.03} 2u {vthresh+0.03} 62u {vthresh-0.03} 63u {vthresh-0.5} 66u {vthresh-0.5})

* bias and non-overlap gap
.param ibias=1u gap=40n

* two phases of 1 MHz with 5 ns edges and GAP between the end of one and the start of the other
vphi1 phi1 0 pulse(0 {vdd} 15n 5n 5n {490n-gap} 1u)
vphi2 phi2 0 pulse(0 {vdd} 515n 5n 5n {490n-gap} 1u)

* Breakpoints 2 ns before every phase edge keep the first step into an edge short.
* The kit's PSP model has no voltage limiting, and a long step across an edge lets
* Newton diverge. The pacer drives only its own resistor.
vpace pace 0 pulse(0 1 13n 2n 2n {493n-gap} 500n)
rpace pace 0 1k

* three more pacers as in benches/offset.sp, into and after the phase edges
vpace2 pace2 0 pulse(0 1 16n 1n 1n 1p 500n)
rpace2 pace2 0 1k
vpace3 pace3 0 pulse(0 1 {511n-gap} 1n 1n 1p 500n)
rpace3 pace3 0 1k
vpace4 pace4 0 pwl(0 0 21n 1 23n 0 25n 1 27n 0 29n 1 31n 0 33n 1 35n 0 37n 1 39n 0 41n 1
+ 500n 0) r=0
rpace4 pace4 0 1k

.control
set num_threads=1
save v(inp) v(vth) v(trip) v(vdd)
tran 1u 66u
let late = time + (v(trip) lt v(vdd)[0] / 2) * 1
let first = vecmin(late)
if first >= 1
  let offset_mv = 1000
else
  meas tran vtrip find v(inp) at=first
  let offset_mv = (vtrip - v(vth)[0]) * 1000
end
print offset_mv
.endc
.end
