# Small signoff configuration whose own row has a limit that is no number

name = "small"

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
max = "20 mV"
