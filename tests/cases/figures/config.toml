include = "limits.toml"

[[spec]]
name = "drift"
figure = "drift.vpq_drift_pct"
max = 5
unit = "%"
