# Second small limits file, with no kind or kit

[[corner]]
name = "ff_3v6_m40c"
process = "ff"
vdd = 3.6
temp = -40
params = {vreset = 2.0, vthresh = 1.0}

[[spec]]
name = "jitter"
figure = "jitter.period_jitter_pct"
cell = "lfc_converter"
max = 0.5
unit = "%"
stretch = true
corners = ["tt"]
about = "rms period jitter at 50 nA"
