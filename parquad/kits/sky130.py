"""The SKY130 kit table and the design choices of the loop, the converter and the cells around the loop."""

import math

TABLE = {
    "models": ["sky130A/libs.tech/combined/sky130.lib.spice"],
    "sections": {"tt": "tt", "ss": "ss", "ff": "ff"},
    "mismatch_sections": {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"},
    "spiceinit": ["set ngbehavior=hsa"],
    "osdi": [],
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "length_min_um": {"sky130_fd_pr__nfet_01v8": 0.15, "sky130_fd_pr__pfet_01v8": 0.15,
                      "sky130_fd_pr__pfet_01v8_lvt": 0.35},
    "width_min_um": {"sky130_fd_pr__nfet_01v8": 0.42, "sky130_fd_pr__pfet_01v8": 0.42,
                     "sky130_fd_pr__pfet_01v8_lvt": 0.42},
    # The library sets a 1 um scale, and w and l are written in um without a suffix.
    "size_suffix": "",
    # Source and drain of one finger reach this far from the gate, as Magic extracts them (licon and its
    # spacing, shared with the next finger). The models take no junction area by themselves.
    "junction_um": 0.29,
    "fingers_parameter": None,
    # The combined model library bins the 1.8 V MOS lengths up to 20.2 um (the per-device libraries
    # reach 100 um, but ngspice reads the combined one).
    "length_max_um": 20.0,
    "finger_max_um": None,
    "probe": {
        "current_a": 70e-9,
        "area_um2": 256.0,
        # The loop's largest current at this bias over the sizing's density per square. These values
        # give the committed sky130_mismatch.csv geometry (nfet 29.415 by 8.703 um, pfet 256.026 by 1 um).
        # The low-threshold pfet of the sense diodes is probed at their aspect ratio.
        "aspect": {"nmos": 70e-9 * (1 + math.sqrt(2)) / 50e-9, "pmos": 70e-9 * (1 + math.sqrt(2)) / 0.66e-9,
                   "pmos_lvt": 75 / 8},
        "fingers": {"nmos": 1, "pmos": 1, "pmos_lvt": 1},
    },
}

# Loop cell, from the loop study. Densities are per square at the largest loop current.
LOOP = {
    # At m = 0.5 a loop product reaches the output with gain m^2, so each device takes 2 % and the loop
    # puts a quarter of the m = 1 capacitance on x, which the pole hold needs at the lower loop current.
    "m": 0.5,
    "device_sigma": 0.02,
    "nmos_role": "nmos",
    "nmos_density_a": 32.6e-9,
    "pmos_density_a": 1.72e-9,
    "pmos_length_min_um": 1.0,
    "cascode_vds_vt": 4.5,
    "cascode_length_um": 0.5,
    "finger_max_um": {"nmos": 8.0, "pmos": 16.0, "cascode": 10.0},
    # The squarer's sense diode carries I2 + I5, so the bench holds D2 with half of it on I2 alone.
    "sense": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 25.0, "l": 20.0, "fingers": 1},
}

# Converter. Densities are per square at the largest current of the device. The F array's unit count sets
# the output trim's step, 1 / (N a).
CONVERTER = {
    "n": 20,
    "margin": 1.25,
    "trickle_a": 0.1e-9,
    "mux_farad": 1.5e-12,
    "trim_units": 200,
    "filter_role": "pmos",
    "conveyor_pmos_role": "pmos",
    "conveyor_nmos_role": "nmos",
    "filter_density_a": 1.32e-9,
    "nmos_density_a": 50e-9,
    "pmos_density_a": 1.32e-9,
    "conveyor_loss": 0.004,
    # the first guess of every group's layout factor, before its unit array is drawn
    "layout_factor": 2.0,
    # one sense diode for both loops, held at 4 V_T or more at ff and 85 C by its low W/L
    "sense_role": "pmos_lvt",
    "sense_aspect": 1.4,
    # groups drawn as equal segments in series once their length passes the longest model bin
    "series_groups": ("sense",),
    # The copy's cascode and its replica sit at a low W/L as well, so that the diode-connected replica
    # stays at 4 V_T or more at ff and its drain tracks the copy's.
    "sense_cascode": (20.0, 10.0),
    "mim": {"model": "sky130_fd_pr__cap_mim_m3_1", "farad_um2": 2.0e-15,
            "corner": {"tt": 1.0, "ss": 1.115, "ff": 0.89}},
    "pmos_diodes_at_ib": False,
}

# Cells around the loop. Sizes are W and L in um.
CIRCUIT = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    # followers and their bias stack: the input pin sits one pfet Vsg above VSS
    "follower_n": (2.4, 2.0),
    "follower_pmos": "sky130_fd_pr__pfet_01v8",
    "follower_p": (100.0, 1.0),
    "bias_diode": (40.0, 1.0),
    "cascode_l": 0.5,
    "finger_max_um": None,
    # The cascode bias branches carry Iq / 16. The pmos bias stack has a long low-threshold diode, because two
    # pfet_01v8 diodes in series leave the cascodes no headroom at ss.
    "bias_share": 16,
    "pmos_bias_diode": (0.42, 20.0),
    # 0.08 to 0.14 nA from the Iq / 16 bias diode over the corners (one-off operating points)
    "startup_pull": (0.42, 5.0),
    "trickle_width": 0.42,
    # A 0.42 um wide pfet_01v8 carries about ten times the current that its W/L over the 40/1 bias diode
    # gives (0.95 to 1.5 nA for 0.1 nA in the schematic runs), so the trickle chains are ten times longer.
    "trickle_narrow": 10.0,
    "length_max": 20.0,
    "mim_units": 4,
    # wide enough to leave the sense copy's cascode its 4 V_T + 50 mV at ss above the summing diode
    "cascode_nmos_unit": (25.0, 0.5),
    # Node x sits 0.4 V or more above VSS at every corner (one-off operating points at -20, 0 and
    # +20 nA), so the loops' pmos gates go to VSS. With the level servo in place, its high-impedance gate
    # node moved the schematic's readings by about 0.5 % (accuracy bench at tt).
    "level_servo": False,
    # the dynamics bench starts from an empty capacitor in 13.7 to 16.8 ms on the trickle alone
    "start_kick": False,
    "nmos_cascode_bias": "stacked",
}

# The sense path and the summing diode's cascodes, which the sizing checks. CIRCUIT carries the same entries.
SENSE = {"summing_cascode": True, **{key: CIRCUIT[key] for key in ("nmos", "cascode_nmos_unit", "finger_max_um")}}
