[[spec]]
name = "skew_range_mfa_1"
figure = "skew.mfa_1_worst_pct"
max = 10
at = {cload = ["3f"], ramp = ["33.33p"], vdd = ["1.8"]}
