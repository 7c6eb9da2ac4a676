# Case: an equation with a sign change but no root, a step at 1.3
set width [solve step {apply {x {expr {$x < 1.3 ? -1.0 : 1.0}}}} 0 3]
device lfc_integrator MN sg13_hv_nmos [list w $width l 0.45 ng 1]
predict leakage "tt temp=125" -12.5 pA {0.75 1.45}
