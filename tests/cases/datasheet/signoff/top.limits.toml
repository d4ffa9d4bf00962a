kind = "models"

[[spec]]
name = "gain"
about = "small-signal gain"
figure = "amp.gain_db"
min = 10
unit = "dB"
