# Case: a recipe that sizes one device and cannot meet the leakage row
device lfc_integrator MN sg13_hv_nmos {w 2 l 0.45 ng 1}
predict leakage "tt temp=125" 12.5 pA {0.75 1.45}
unmet leakage "switch leaks too much"
