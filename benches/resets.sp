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
* source sets a breakpoint, and the latch decides within about 25 ns of that. A second
* pacer puts a breakpoint every 2 ns from 12 to 60 ns after every clock edge, so that no
* step spans the enable and the decision. With breakpoints only 15, 25, 35 and 45 ns
* after the edge, the converter over the lean comparator stopped with a time step too
* small at 10 of 18 points (make study-converter), and with one every 4 ns the schematics
* stopped at ff_3v6_m40c.
vpace2 pace2 0 pwl(0 0 12n 1 14n 0 16n 1 18n 0 20n 1 22n 0 24n 1 26n 0 28n 1 30n 0 32n 1
+ 34n 0 36n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 52n 1 54n 0 56n 1 58n 0 60n 1
+ 500n 0) r=0
rpace2 pace2 0 1k

* A third pacer puts breakpoints 1, 2 and 3 ns into every clock edge. On the extracted
* cells, a step of 1 ns into the clock generator's input inverter as it switched stopped
* ngspice with a time step too small at 8 of 18 points within 30 clock periods.
vpace3 pace3 0 pulse(0 1 11n 1n 1n 1p 500n)
rpace3 pace3 0 1k

* The operating point of the converter over its extracted cells needed more than the
* default 100 Newton iterations at ff_3v6_m40c, 100 nA, where gmin and source stepping
* then failed (make study-converter).
.option itl1=1000

.param iph=100n
.csparam half={vdd/2} threshold={vthresh} middle={(vreset + vthresh) / 2}

* Start state. CLK is low at the operating point, so PHI2 is high and the latch is
* deciding. It is set to the answer for a node above the threshold (qa high, qb and TRIP
* low), with RST low and the divider holding OUT low. Left free, the operating point
* could settle with TRIP and RST high. The node starts so far above the threshold that it
* crosses 1.29 us into the run with 5.3 pF, half way between the decisions near 1.04 and
* 1.54 us, so that no decision finds it within a few mV of the threshold.
.param lead={iph * 1.29e-6 / 5.3e-12}
.ic v(node)={vthresh + lead} v(out)=0
.ic v(xdut.xcmp.qa)={vdd} v(xdut.xcmp.qb)=0 v(xdut.xcmp.tb)={vdd} v(xdut.xcmp.da)=0 v(xdut.trip)=0
.ic v(xdut.rst)=0 v(xdut.rstb)={vdd} v(xdut.xctl.mb)={vdd} v(xdut.xctl.s)={vdd}

* The run lasts for the lead-in and four conversions at the lowest gain that the gain row
* admits (85 Hz/nA), plus 10 %. It ends at a fixed time, because after a second stop and
* resume ngspice's saved OUT read low for 200 ns before its real edge.
.param tstop={1.1 * (4 / (2 * 85e9 * iph) + 2e-6)}
.csparam tstop={tstop}
.control
set num_threads=1
save v(node) v(xdut.rst) v(out) v(xdut.trip) v(xdut.xcmp.qb) v(xdut.xctl.s)
tran 1u $&tstop
let clock_periods = $&tstop * 1e6
print clock_periods

* start state as set
let n = length(time)
let start_state = (v(xdut.trip)[0] lt half) * (v(xdut.rst)[0] lt half) * (v(out)[0] lt half)
let start_state = start_state * (v(xdut.xcmp.qb)[0] lt half) * (v(xdut.xctl.s)[0] gt half)
print start_state
meas tran t_cross when v(node)=$&threshold fall=1

* A conversion ends in an RST pulse that finds the node below the middle of its swing. A
* second pulse in the same conversion finds the node back at VRESET. The window runs from
* the first such pulse to the fourth. Its pulses are counted by their order, not by
* comparing time points with the measured crossings, because meas put one crossing 15 ps
* after the first time point above VDD/2 and so counted the fourth pulse inside.
let rst_high = v(xdut.rst) gt half
let out_high = v(out) gt half
let rst_rises = (rst_high[1, n - 1] - rst_high[0, n - 2]) gt 0
let out_edges = abs(out_high[1, n - 1] - out_high[0, n - 2])
let rises = floor(mean(rst_rises) * (n - 1) + 0.5)
let rise = 0
let conversions = 0
let t_first = 0
let t_last = 0
let rise_first = 0
let rise_last = 0
while (rise < rises) & (conversions < 4)
  let rise = rise + 1
  meas tran t_rise when v(xdut.rst)=$&half rise=$&rise
  meas tran v_rise find v(node) at=$&t_rise
  if v_rise < middle
    let conversions = conversions + 1
    if conversions = 1
      let t_first = t_rise
      let rise_first = rise
    end
    if conversions = 4
      let t_last = t_rise
      let rise_last = rise
    end
  end
end
print conversions t_first t_last

* A converter that ends fewer than four conversions, or starts in the wrong state, prints zero
let pulses_each = 0
let toggles_each = 0
if (conversions ge 4) & (start_state > 0)
  let pulses_each = (rise_last - rise_first) / 3
  let inside = (time[1, n - 1] ge t_first) * (time[1, n - 1] lt t_last)
  let toggles_each = mean(out_edges * inside) * (n - 1) / 3
end
print pulses_each toggles_each

* The sign-off keeps one of two equal figures, so the count that lies farther from one
* per conversion is printed, the RST pulses where both lie equally far
let per_conversion = pulses_each
if abs(toggles_each - 1) > abs(pulses_each - 1)
  let per_conversion = toggles_each
end
print per_conversion
if rises > 0
  meas tran trip_rise when v(xdut.trip)=half rise=1
  meas tran rst_rise when v(xdut.rst)=half rise=1
  let reset_delay_ns = (rst_rise - trip_rise) * 1e9
  print reset_delay_ns
end
.endc
.end
