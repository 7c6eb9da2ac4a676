# Signoff configuration for the test recipes with one own row

name = "small"

[library]
cells = ["lfc_integrator", "lfc_comparator"]

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
cell = "lfc_comparator"
min = -20
max = 20
unit = "mV"
corners = ["tt"]
at = {ibias = "2.5u", gap = "20n"}
reason = "the short gap binds at the high bias"
about = "comparator offset with IBIAS at 2.5 uA and 20 ns gaps"
