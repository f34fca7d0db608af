[[spec]]
name = "skew_range_mfa_1"
figure = "skew.mfa_1_worst_pct"
max = 10
at = {cload = ["3x", "6f"], ramp = ["33.33p", "250p"]}
