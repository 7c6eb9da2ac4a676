# Case: a recipe that predicts the configuration's own row at the bias that the row gives
device lfc_comparator MN sg13_hv_nmos {w 4 l 1 ng 1}
set ibias [dict get $spec rows offset_fast at ibias]
predict offset_fast "tt ibias=$ibias" 3.0 mV {0.75 1.45}
