# Layer tables of the layout check, keyed by kit name

KITS = {
    "sky130": {
        "layers": {
            "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
            "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
            "via2": (69, 44), "m3": (70, 20), "psdm": (94, 20), "nsdm": (93, 44), "npc": (95, 20), "lvtn": (125, 44),
        },
        # Label and pin purposes: left out of the mirror, read for net names
        "label_datatypes": (5, 16),
        "label_layers": {"li": 67, "m1": 68, "m2": 69, "m3": 70},
        "minimum_width": {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3},
        "cut_layers": ("mcon", "via1", "via2"),
        "grid": 0.005,
        # One licon pitch (0.17 um cut, 0.17 um spacing): a full cut row of Magic leaves 0.17 um between cuts and at
        # most 0.12 um plus half a pitch (0.29 um) at a corner of the hole, and one missing cut leaves at least 0.48 um.
        "ring_cut_gap": 0.34,
        "labelled_nets": ("VSS", "VDD", "CLK", "INP", "INN", "OUTP", "OUTN"),
    },
}

# Nets that swap under the mirror about the axis
TWINS = {"INP": "INN", "INN": "INP", "DP": "DN", "DN": "DP", "LP": "LN", "LN": "LP", "OUTP": "OUTN", "OUTN": "OUTP"}


# Unreadable input: a missing or garbled file, layer or kit
class InputError(Exception):
    pass


def kit(name):
    if name not in KITS:
        raise InputError(f"kit {name}: no layer table in the layout check (kits: {', '.join(sorted(KITS))})")
    return KITS[name]
