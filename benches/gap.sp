* lfc_clockgen non-overlap gaps, with the comparator's enable inputs as the load
xdut clk phi1 phi2 vdd 0 lfc_clockgen
xload inp vth phi1 phi2 ibias trip vdd 0 lfc_comparator
vvdd vdd 0 {vdd}
vth vth 0 {vthresh}

* The input sits 50 mV above the threshold, so that the latch, enabled at the operating
* point, has an answer. With both inputs on VTHRESH the operating point of the lean
* comparator converged only by ngspice's transient fallback.
vinp inp 0 {vthresh + 0.05}
ib ibias 0 1u
ctrip trip 0 20f
vclk clk 0 pulse(0 {vdd} 10n 5n 5n 495n 1u)

* pacers as in benches/resets.sp
vpace pace 0 pulse(0 1 8n 2n 2n 496n 500n)
rpace pace 0 1k
vpace2 pace2 0 pwl(0 0 12n 1 14n 0 16n 1 18n 0 20n 1 22n 0 24n 1 26n 0 28n 1 30n 0 32n 1
+ 34n 0 36n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 52n 1 54n 0 56n 1 58n 0 60n 1
+ 500n 0) r=0
rpace2 pace2 0 1k
vpace3 pace3 0 pulse(0 1 11n 1n 1n 1p 500n)
rpace3 pace3 0 1k
.csparam half={vdd/2}

* The third clock period is measured, after the delay capacitors have settled from the
* operating point. Each gap runs from the falling phase to the rising one at VDD/2.
.control
set num_threads=1
save v(phi1) v(phi2)
tran 1u 3.6u
meas tran phi2_fall when v(phi2)=half fall=1 td=2u
meas tran phi1_rise when v(phi1)=half rise=1 td=2u
meas tran phi1_fall when v(phi1)=half fall=1 td=2u
meas tran phi2_rise when v(phi2)=half rise=1 td=2.5u
let after_phi1 = (phi2_rise - phi1_fall) * 1e9
let after_phi2 = (phi1_rise - phi2_fall) * 1e9
let gap_ns = after_phi1
print gap_ns
let gap_ns = after_phi2
print gap_ns
.endc
.end
