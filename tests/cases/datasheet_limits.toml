[[spec]]
name = "gain"
figure = "cal.gain_db"
min = 20
unit = "dB"

[[spec]]
name = "loss"
figure = "cal.loss_db"
max = 1
unit = "dB"
