[[spec]]
name = "skew_range_ama1_1"
figure = "skew.mfa_1_worst_pct"
max = 10
at = {cload = ["3f", "6f"], ramp = ["33.33p", "250p"]}
