[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3
temp = -40

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 24
max = 40
unit = "dB"
