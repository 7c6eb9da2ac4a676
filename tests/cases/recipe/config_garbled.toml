# Signoff configuration for the test recipes with an unclosed table header

name = "small"

[[spec]
name = "offset_fast"
