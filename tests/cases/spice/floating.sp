* spice.test: the integrator with its switch open leaves NODE without a DC path
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.subckt lfc_integrator NODE VRESET RST RSTB VDD VSS
XC1 NODE VSS cap_cmim w=25.77u l=25.77u m=1
XC2 NODE VSS cap_cmim w=25.77u l=25.77u m=1
XMN NODE RST VRESET VSS sg13_hv_nmos w=2.1u l=0.45u ng=1 m=1
XMP NODE RSTB VRESET VDD sg13_hv_pmos w=2.3u l=0.4u ng=1 m=1
.ends
xopen open vreset rst rstb vdd 0 lfc_integrator
cload open 0 3.3p
xleak held vreset rst rstb vdd 0 lfc_integrator
vheld held 0 1.0
vvdd vdd 0 3.3
vvreset vreset 0 2.0
vrst rst 0 0
vrstb rstb 0 3.3
.control
set num_threads=1
op
let leakage_pa = -i(vheld) * 1e12
print leakage_pa
.endc
.end
