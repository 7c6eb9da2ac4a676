# Small signoff configuration with an unclosed string

name = "small"

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv
max = 20
