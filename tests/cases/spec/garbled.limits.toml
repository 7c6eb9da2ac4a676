# Small limits file with a broken value

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "gain.gain_hz_per_na
max = 115
