# Case: a recipe with an unbalanced brace
device lfc_integrator MN sg13_hv_nmos {w 2 l 0.45
