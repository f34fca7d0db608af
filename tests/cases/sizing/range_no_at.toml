[[spec]]
name = "skew_range_mfa_1"
figure = "skew.mfa_1_worst_pct"
max = 10

