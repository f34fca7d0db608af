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
    # mfa_1 is sized per device: fingers (f) and finger width in um (w) of each transistor.
    "mfa_1": {
        "XMN1": {"f": 1, "w": 0.42},
        "XMN2": {"f": 1, "w": 0.42},
        "XMN3": {"f": 1, "w": 0.43},
        "XMN4": {"f": 1, "w": 0.42},
        "XMN5": {"f": 1, "w": 0.42},
        "XMN6": {"f": 1, "w": 0.42},
        "XMN7": {"f": 1, "w": 0.42},
        "XMN8": {"f": 1, "w": 0.42},
        "XMN9": {"f": 1, "w": 0.54},
        "XMN10": {"f": 1, "w": 0.45},
        "XMN11": {"f": 1, "w": 0.45},
        "XMN12": {"f": 1, "w": 0.53},
        "XMN13": {"f": 1, "w": 0.49},
        "XMN14": {"f": 1, "w": 0.61},
        "XMP1": {"f": 1, "w": 0.80},
        "XMP2": {"f": 1, "w": 0.80},
        "XMP3": {"f": 1, "w": 0.80},
        "XMP4": {"f": 1, "w": 0.60},
        "XMP5": {"f": 1, "w": 0.80},
        "XMP6": {"f": 1, "w": 0.74},
        "XMP7": {"f": 1, "w": 0.74},
        "XMP8": {"f": 1, "w": 0.74},
        "XMP9": {"f": 1, "w": 0.63},
        "XMP10": {"f": 1, "w": 0.51},
        "XMP11": {"f": 1, "w": 0.75},
        "XMP12": {"f": 1, "w": 0.77},
        "XMP13": {"f": 1, "w": 0.43},
        "XMP14": {"f": 1, "w": 0.42},
    },
}
