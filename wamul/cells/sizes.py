# Chosen transistor sizes

# Finger counts (fn, fp) and finger widths in um (wn, wp) of each input's n-channel and
# p-channel devices. An input takes max(fn, fp) poly columns. The sizing study in each
# cell's datasheet explains the choice.
SIZES = {
    "nand2_1": {
        "A": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.90},
        "B": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.90},
    },
    "aoi21_1": {
        "A1": {"fn": 2, "wn": 0.42, "fp": 3, "wp": 1.00},
        "A2": {"fn": 2, "wn": 0.42, "fp": 3, "wp": 1.00},
        "B1": {"fn": 1, "wn": 0.42, "fp": 4, "wp": 0.90},
    },
}
