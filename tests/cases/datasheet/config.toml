include = "limits.toml"

[[spec]]
name = "bw_stretch"
about = "bandwidth, stretch"
figure = "model.bw_mhz"
unit = "MHz"
max = 2
stretch = true
