[[spec]]
name = "recovery"
figure = "recovery.error_pct"
max = 10
