[[spec]]
name = "gain"
about = "gain, lowest"
figure = "amp.gain_db"
unit = "dB"
min = 50

[[spec]]
name = "drift"
about = "drift within a band"
figure = "loop.drift"
unit = "ps/us"
min = -0.2
max = 0.2

[[spec]]
name = "bw"
about = "bandwidth (model)"
figure = "model.bw_mhz"
unit = "MHz"
max = 4
corners = ["ss"]
