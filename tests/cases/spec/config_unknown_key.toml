# Small signoff configuration whose second own row has a key that rows do not have

name = "small"

[[spec]]
name = "offset_fast"
figure = "offset.offset_mv"
max = 20

[[spec]]
name = "offset_slow"
figure = "offset.offset_mv"
max = 20
sigma = 3
