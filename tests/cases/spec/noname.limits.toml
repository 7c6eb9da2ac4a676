# Small limits file whose row has no name

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
figure = "gain.gain_hz_per_na"
max = 115
unit = "Hz/nA"
