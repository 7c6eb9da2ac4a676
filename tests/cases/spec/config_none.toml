# Small signoff configuration without own rows

name = "small"

[library]
cells = ["lfc_comparator"]

[[bench]]
name = "offset"
deck = "benches/offset.sp"
