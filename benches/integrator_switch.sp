* lfc_integrator reset switch: settling into 5.3 pF and off-state node leakage
.include corner.inc
.include cells.spice

* settling: node starts at the threshold, switch closes at 10 ns with 5 ns edges
xsettle nsettle vreset rst rstb vdd 0 lfc_integrator
cload nsettle 0 3.3p

* With the switch open this node has no DC path, and the operating point for the
* leakage then fails to converge at 27 C. 1 TOhm on 5.3 pF is a 5 s time constant.
rdc nsettle 0 1e12
vvdd vdd 0 {vdd}
vvreset vreset 0 2.0
vrst rst 0 pulse(0 {vdd} 10n 5n 5n 1u 2u)
vrstb rstb 0 pulse({vdd} 0 10n 5n 5n 1u 2u)
.ic v(nsettle)=1.0

* leakage: switch open, node held by an ammeter source
xleak nleak vreset off offb vdd 0 lfc_integrator
vnode nleak 0 {node}
voff off 0 0
voffb offb 0 {vdd}

* on-resistance near the final value, for the hand estimate of settling
xron nron vreset on onb vdd 0 lfc_integrator
vron nron 0 1.99
von on 0 {vdd}
vonb onb 0 0

.control
set num_threads=1
tran 1n 600n uic
meas tran settled when v(nsettle)=1.999 rise=1
let settle_ns = settled * 1e9 - 12.5
print settle_ns
op
let leak_pa = -i(vnode) * 1e12
print leak_pa
let ron_ohm = 0.01 / abs(i(vron))
let estimate_ns = ron_ohm * 5.3e-12 * ln(1000) * 1e9
print ron_ohm estimate_ns
.endc
.end
