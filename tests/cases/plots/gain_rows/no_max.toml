[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 24
