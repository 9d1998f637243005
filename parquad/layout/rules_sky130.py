"""SKY130 layer map and the periphery design rules that the generator draws to."""

# GDS layer and datatype pairs
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# Minimum gate length and finger width of the devices we draw, and whether the gate takes the lvtn implant
MODELS = {
    "sky130_fd_pr__nfet_01v8": {"type": "n", "l_min": 0.15, "w_min": 0.42, "lvt": False},
    "sky130_fd_pr__pfet_01v8": {"type": "p", "l_min": 0.15, "w_min": 0.42, "lvt": False},
    "sky130_fd_pr__pfet_01v8_lvt": {"type": "p", "l_min": 0.35, "w_min": 0.42, "lvt": True},
}

# Rule values in um (areas in um2), named as in the periphery rules
RULES = {
    "grid": 0.005,
    # wells and implants
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "nsd.1": 0.38,
    "nsd.2": 0.38,
    "nsd.5a": 0.125,
    "nsd.5b": 0.125,
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.7": 0.25,
    "poly.8": 0.13,
    # npc
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,
    # licon
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.1,
    # li1
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,
    "ct.4": 0.0,
    # met1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    # via
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # met2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    # via2
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.4a": 0.085,
    "via2.5": 0.085,
    # met3
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,
    "m3.6": 0.24,
    # latch-up reach from a diffusion to its well or substrate tap
    "LU.2": 15.0,
    "LU.3": 15.0,
}

# Entries of RULES that are areas rather than lengths
AREA_RULES = ("li.6", "m1.6", "m2.6", "m3.6")
