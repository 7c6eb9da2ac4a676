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
