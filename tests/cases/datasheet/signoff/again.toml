[[bench]]
name = "amp"
command = "python3 -m amp"
cell = ["amp"]

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 10
unit = "dB"
