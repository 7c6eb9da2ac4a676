# Small limits file for the spec comparison tests

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vreset = 2.0, vthresh = 1.0}

[[corner]]
name = "ss_3v0_125c"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
params = {vreset = 2.0, vthresh = 1.0}

[[spec]]
name = "gain"
figure = "gain.gain_hz_per_na"
cell = "lfc_converter"
min = 85.0
max = 115
unit = "Hz/nA"
about = "conversion gain at 50 nA"

[[spec]]
name = "current"
figure = "reference.iref_ua"
cell = "lfc_bias"
min = 0.5
max = 2.5
unit = "uA"
at = {vdd = [3.0, 3.6]}
about = "output current into a 1.0 V load"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -20
max = 20
unit = "mV"
samples = 40
statistic = "3sigma"
corners = ["tt", "ss_3v0_125c"]
about = "comparator offset, mean +- 3 sigma"
