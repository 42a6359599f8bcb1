[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 40
max = 24
