# Case: a recipe without simulation, one device and one prediction
device lfc_integrator MN sg13_hv_nmos [list w [expr {1.0 + 1.0}] l 0.45 ng 1]
predict leakage "tt temp=125" -12.5 pA {0.75 1.45}
