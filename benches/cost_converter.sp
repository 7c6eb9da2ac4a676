* lfc_converter simulation cost: 100 clock periods at 100 nA, with two resets
.include corner.inc
.include cells.spice

xdut vdd 0 clk ibias vres vth node out lfc_converter
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 5n 5n 495n 1u)
vres vres 0 {vreset}
vth vth 0 {vthresh}
ib ibias 0 1u
cpd node 0 3p
iph node 0 100n
cout out 0 20f

* pacers as in benches/resets.sp
vpace pace 0 pulse(0 1 8n 2n 2n 496n 500n)
rpace pace 0 1k
vpace2 pace2 0 pwl(0 0 12n 1 14n 0 16n 1 18n 0 20n 1 22n 0 24n 1 26n 0 28n 1 30n 0 32n 1
+ 34n 0 36n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 52n 1 54n 0 56n 1 58n 0 60n 1
+ 500n 0) r=0
rpace2 pace2 0 1k
vpace3 pace3 0 pulse(0 1 11n 1n 1n 1p 500n)
rpace3 pace3 0 1k

* operating point's iteration limit as in benches/resets.sp
.option itl1=1000

* start state as in benches/resets.sp
.ic v(node)={vthresh + 100n * 1.29u / 5.3p} v(out)=0
.ic v(xdut.xcmp.qa)={vdd} v(xdut.xcmp.qb)=0 v(xdut.xcmp.tb)={vdd} v(xdut.xcmp.da)=0 v(xdut.trip)=0
.ic v(xdut.rst)=0 v(xdut.rstb)={vdd} v(xdut.xctl.mb)={vdd} v(xdut.xctl.s)={vdd}

.control
set num_threads=1
save v(out) v(node)
tran 1u 100u
let points = length(time)
print points
rusage all
.endc
.end
