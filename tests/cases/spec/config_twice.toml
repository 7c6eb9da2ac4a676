# Small signoff configuration with the same own row twice

name = "small"

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
max = 20

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
max = 20
