# Small signoff configuration with one [spec] table where an array of rows belongs

name = "small"

[spec]
name = "offset_fast"
figure = "offset.offset_mv"
max = 20
