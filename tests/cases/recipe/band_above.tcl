# Case: a prediction whose band lies above 1, so a measurement twice the prediction would pass
device lfc_integrator MN sg13_hv_nmos [list w 2.0 l 0.45 ng 1]
predict leakage "tt temp=125" -12.5 pA {1.5 2.5}
