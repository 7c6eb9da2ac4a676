* lfc_converter reset count: RST pulses and OUT toggles per conversion over three conversions
xdut vdd 0 clk ibias vres vth node out lfc_converter
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 5n 5n 495n 1u)
vres vres 0 {vreset}
vth vth 0 {vthresh}
ib ibias 0 1u
cpd node 0 3p
iph node 0 {iph}
cout out 0 20f

* Breakpoints 2 ns before every clock edge keep the first step into an edge short. The
* kit's PSP model has no voltage limiting, and a long step across an edge lets Newton
* diverge. The pacer drives only its own resistor.
vpace pace 0 pulse(0 1 8n 2n 2n 496n 500n)
rpace pace 0 1k

* The phases rise 20 to 45 ns after a clock edge, inside the clock generator, where no
* source sets a breakpoint. A second pacer puts breakpoints 15, 25, 35 and 45 ns after
* every clock edge, so that the step across a rising phase and the decision stays short.
vpace2 pace2 0 pulse(0 1 25n 10n 10n 10n 500n)
rpace2 pace2 0 1k
.param iph=100n
.csparam half={vdd/2} threshold={vthresh}

* The node starts 30 mV above the threshold, so the first reset comes within a few
* decisions and the real switch sets every later start. OUT is set low to pick one
* state of the divider for the operating point.
.ic v(node)={vthresh+0.03} v(out)=0

* The window from the first to the fourth threshold crossing holds three conversions,
* with the reset of each one. The run lasts for three conversions at the lowest gain
* that the gain row admits (85 Hz/nA), after the lead-in, plus 10 %. ngspice's stop and
* resume would end it at the fourth crossing, but after the second stop the saved OUT
* read low for 200 ns before its real edge, so the run ends at a fixed time.
.param tstop={1.1 * (3 / (2 * 85e9 * iph) + 0.03 * 5.6e-12 / iph + 2e-6)}
.csparam tstop={tstop}
.control
set num_threads=1
save v(node) v(xdut.rst) v(out) v(xdut.trip)
tran 1u $&tstop
meas tran t_first when v(node)=$&threshold fall=1
meas tran t_last when v(node)=$&threshold fall=4
let n = length(time)
let inside = (time[1, n - 1] ge t_first) * (time[1, n - 1] lt t_last)
let rst_high = v(xdut.rst) gt half
let out_high = v(out) gt half
let rst_rises = (rst_high[1, n - 1] - rst_high[0, n - 2]) gt 0
let out_edges = abs(out_high[1, n - 1] - out_high[0, n - 2])
let pulses = mean(rst_rises * inside) * (n - 1)
let toggles = mean(out_edges * inside) * (n - 1)

* The sign-off keeps one of two equal figures, so the count that lies farther from one
* per conversion is printed, the RST pulses where both lie equally far
let pulses_each = pulses / 3
let toggles_each = toggles / 3
print pulses_each toggles_each
let per_conversion = pulses_each
if abs(toggles_each - 1) > abs(pulses_each - 1)
  let per_conversion = toggles_each
end
print per_conversion
meas tran trip_rise when v(xdut.trip)=half rise=1
meas tran rst_rise when v(xdut.rst)=half rise=1
let reset_delay_ns = (rst_rise - trip_rise) * 1e9
print reset_delay_ns
.endc
.end
