[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 24
max = 40

[[spec]]
name = "supply_active"
figure = "supply.active_ua"
max = 40
corners = ["tt"]

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
corners = ["tt"]

[[spec]]
name = "mismatch"
figure = "mismatch.delta_db"
max = 0.3
samples = 20
statistic = "sigma"
stretch = true
