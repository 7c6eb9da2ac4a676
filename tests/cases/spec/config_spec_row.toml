# Small signoff configuration with an own row named like a row of the specification

name = "small"

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
max = 20

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -20
max = 20
unit = "mV"
