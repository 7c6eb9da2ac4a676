* Clocked proxy of the converter's always-switching part: a non-overlap phase generator and the comparator
.include corner.inc
.include cells.spice

* Both gates carry 96 fF of MIM on their outputs, as the comparator's switching nets do
.subckt proxy_inv in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
xn out in vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
xc out vss cap_cmim w=8u l=8u m=1
.ends

.subckt proxy_nor2 a b out vdd vss
xpa mid a vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xpb out b mid vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xna out a vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
xnb out b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
xc out vss cap_cmim w=8u l=8u m=1
.ends

* phase generator: cross-coupled NOR gates, each fed back through four inverters
xclkb clk clkb vdd 0 proxy_inv
xnor1 clk late2 n1 vdd 0 proxy_nor2
xnor2 clkb late1 n2 vdd 0 proxy_nor2
xb1a n1 b1 vdd 0 proxy_inv
xb1b b1 phi1 vdd 0 proxy_inv
xb2a n2 b2 vdd 0 proxy_inv
xb2b b2 phi2 vdd 0 proxy_inv
xd1a phi1 d1a vdd 0 proxy_inv
xd1b d1a d1b vdd 0 proxy_inv
xd1c d1b d1c vdd 0 proxy_inv
xd1d d1c late1 vdd 0 proxy_inv
xd2a phi2 d2a vdd 0 proxy_inv
xd2b d2a d2b vdd 0 proxy_inv
xd2c d2b d2c vdd 0 proxy_inv
xd2d d2c late2 vdd 0 proxy_inv

xdut inp vth phi1 phi2 ibias trip vdd 0 lfc_comparator
vvdd vdd 0 {vdd}
vth vth 0 {vthresh}
ib ibias 0 1u
ctrip trip 0 20f
vclk clk 0 pulse(0 {vdd} 10n 5n 5n 495n 1u)

* input alternates 20 mV either side of the threshold every 3 us, so TRIP toggles as in a conversion
vinp inp 0 pulse({vthresh+0.02} {vthresh-0.02} 1.5u 100n 100n 2.9u 6u)

.control
set num_threads=1
save v(phi1) v(phi2) v(trip)
tran 1u 66u
meas tran phi1_high when v(phi1)=1.5 rise=10
meas tran phi2_high when v(phi2)=1.5 rise=10
meas tran phi1_low when v(phi1)=1.5 fall=10
let gap_ns = (phi2_high - phi1_low) * 1e9
print gap_ns
.endc
.end
