[[spec]
name = "skew_range_mfa_1"
