# Small signoff configuration with two own rows

name = "small"

[library]
cells = ["lfc_comparator"]

[[bench]]
name = "offset"
deck = "benches/offset.sp"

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

[[spec]]
name = "offset_slow"
figure = "offset.offset_mv"
min = -20.5
max = 20.5
unit = "mV"
samples = 40
statistic = "3sigma"
at = {ibias = ["0.5u", "1u"]}
about = "comparator offset at low bias"
