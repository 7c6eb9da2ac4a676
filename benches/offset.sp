* lfc_comparator offset: successive approximation over INP - INN on a 0.5 mV grid
xdut inp vth phi1 phi2 ibias trip vdd 0 lfc_comparator
vvdd vdd 0 {vdd}
vth vth 0 {vthresh}
ib ibias 0 {ibias}
ctrip trip 0 20f
vinp inp step 0
vhistory step vth pwl(0 0.1 {100n + 500n * (phase == 1)} 0.1 {110n + 500n * (phase == 1)} 0)

* bias, non-overlap gap, and the phase whose decisions count (0 for both)
.param ibias=1u gap=40n phase=0
.csparam phase={phase} half={vdd/2}

* two phases of 1 MHz with 5 ns edges and GAP between the end of one and the start of the other
vphi1 phi1 0 pulse(0 {vdd} 15n 5n 5n {490n-gap} 1u)
vphi2 phi2 0 pulse(0 {vdd} 515n 5n 5n {490n-gap} 1u)

* Breakpoints 2 ns before every phase edge keep the first step into an edge short.
* The kit's PSP model has no voltage limiting, and a long step across an edge lets
* Newton diverge. The pacer drives only its own resistor.
vpace pace 0 pulse(0 1 13n 2n 2n {493n-gap} 500n)
rpace pace 0 1k

* Two more pacers put breakpoints 1, 2 and 3 ns into every rising and every falling phase
* edge, where the enable NOR switches. Without them, 16 of 120 mismatch samples at tt
* stopped with a time step too small 1.8 to 3 ns into a phase edge.
vpace2 pace2 0 pulse(0 1 16n 1n 1n 1p 500n)
rpace2 pace2 0 1k
vpace3 pace3 0 pulse(0 1 {511n-gap} 1n 1n 1p 500n)
rpace3 pace3 0 1k

* A fourth puts a breakpoint every 2 ns from 1 to 21 ns after every rising phase edge,
* while the latch decides. With the first three alone, 1 of 120 samples at tt still
* stopped, 8 ns after PHI2 had risen, and with breakpoints 5 ns apart 1 of 120 at
* ff_3v6_m40c, 7 ns after PHI1 had risen.
vpace4 pace4 0 pwl(0 0 21n 1 23n 0 25n 1 27n 0 29n 1 31n 0 33n 1 35n 0 37n 1 39n 0 41n 1
+ 500n 0) r=0
rpace4 pace4 0 1k

* Each step starts from the operating point with both phases low. A decision depends on
* the one before by up to 1.5 mV, and in the converter every decision before a trip is
* a clear no, so the decisions that count follow a no at INP 100 mV above INN. That
* input falls to the step's value 85 ns into the phase before the first counted one,
* which leaves the preamplifier 400 ns to settle. The PHI2 decision at 515 ns and the
* PHI1 decision at 1015 ns count, and with phase 1 the PHI2 decision is a no as well.
* Each run stops 285 ns into that PHI1 phase, long after the latch has decided (77 ns
* at ss_3v0_125c for 2 mV in make study-latch), so a comparator that has not decided
* by then counts as not tripped. The search keeps the highest grid point that trips,
* as a ramp from above would find it, and -64 mV means no trip in the range.
.control
set num_threads=1
if phase ne 0 & phase ne 1 & phase ne 2
  echo "offset: phase must be 0, 1 or 2"
  quit 1
end
save v(trip)
let lo = -128
let hi = 128
let bits = 0
while hi - lo > 1
  let mid = floor((lo + hi) / 2)
  alter vinp dc = mid * 0.5e-3
  tran 1u 1.3u 0 1u
  let t_from = 515n
  let t_to = 1.3u
  if phase = 1
    let t_from = 1015n
  end
  if phase = 2
    let t_to = 1015n
  end
  let window = (time ge t_from) * (time lt t_to)
  let seen = vecmax(v(trip) * window)
  if seen gt half
    let lo = mid
    let bits = bits * 2 + 1
  else
    let hi = mid
    let bits = bits * 2
  end
  destroy all
end
let offset_mv = lo * 0.5
print bits
print offset_mv
.endc
.end
