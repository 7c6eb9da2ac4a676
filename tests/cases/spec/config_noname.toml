# Small signoff configuration whose second own row has no name

name = "small"

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
max = 20

[[spec]]
figure = "offset.offset_mv"
max = 20
