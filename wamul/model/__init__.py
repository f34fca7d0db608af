# Behavioural model of the multiplier
