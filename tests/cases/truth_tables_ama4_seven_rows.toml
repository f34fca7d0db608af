# Truth tables with the AMA4 row 011 left out
# A copy of wamul/model/truth_tables.toml whose ama4 block has seven rows, so every
# reader of the tables must refuse it.
#
# Transcribed from Comparative Study of Approximate Multipliers, Section 3, Table 1.
#
# Each row gives A, B, CIN, SUM, COUT in the order of the table's columns.
# error_cases is the table's "# of Error Cases" (rows with at least one wrong
# output). sum_errors and cout_errors count the rows whose SUM or whose COUT
# differs from the exact adder, as counted from the rows below.

[exact]
column = "Exact FA (E)"
error_cases = 0
sum_errors = 0
cout_errors = 0
rows = [
    # A, B, CIN, SUM, COUT
    [0, 0, 0, 0, 0],
    [0, 0, 1, 1, 0],
    [0, 1, 0, 1, 0],
    [0, 1, 1, 0, 1],
    [1, 0, 0, 1, 0],
    [1, 0, 1, 0, 1],
    [1, 1, 0, 0, 1],
    [1, 1, 1, 1, 1],
]

[ama1]
column = "AMA1 (M1)"
error_cases = 2
sum_errors = 2
cout_errors = 1
rows = [
    # A, B, CIN, SUM, COUT
    [0, 0, 0, 0, 0],
    [0, 0, 1, 1, 0],
    [0, 1, 0, 0, 1],
    [0, 1, 1, 0, 1],
    [1, 0, 0, 0, 0],
    [1, 0, 1, 0, 1],
    [1, 1, 0, 0, 1],
    [1, 1, 1, 1, 1],
]

[ama4]
column = "AMA4 (M4)"
error_cases = 3
sum_errors = 3
cout_errors = 2
rows = [
    # A, B, CIN, SUM, COUT
    [0, 0, 0, 0, 0],
    [0, 0, 1, 1, 0],
    [0, 1, 0, 0, 0],
    [1, 0, 0, 0, 1],
    [1, 0, 1, 0, 1],
    [1, 1, 0, 0, 1],
    [1, 1, 1, 1, 1],
]
