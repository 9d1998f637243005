"""The SG13G2 kit table and the design choices of the loop, the converter and the cells around the loop."""

TABLE = {
    # thin-oxide and thick-oxide MOS share their section names
    "models": ["ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
               "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"],
    "sections": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
    # The mismatch sections draw delvto, factuo, w and l with agauss inside the subcircuit, one sample
    # per instance.
    "mismatch_sections": {"tt": "mos_tt_mismatch", "ss": "mos_ss_mismatch", "ff": "mos_ff_mismatch"},
    # cap_cmim sits in its own library, at the specification's passive corner of each process corner:
    # high capacitance with the slow devices and low with the fast ones
    "passive_models": {"path": "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
                       "sections": {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}},
    "spiceinit": [],
    "osdi": [
        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi",
        "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi",
        "ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi",
    ],
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "nmos_thick": "sg13_hv_nmos",
    "pmos_thick": "sg13_hv_pmos",
    "length_min_um": {"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13, "sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4},
    "width_min_um": {"sg13_lv_nmos": 0.15, "sg13_lv_pmos": 0.15, "sg13_hv_nmos": 0.3, "sg13_hv_pmos": 0.3},
    "size_suffix": "u",
    # PSP computes the junction areas from w and ng when as and ad are left at 0
    "junction_um": None,
    "fingers_parameter": "ng",
    # valid range of the PSP model card, per finger
    "length_max_um": 10.0,
    "finger_max_um": 10.0,
    "probe": {
        "current_a": 70e-9,
        "area_um2": 256.0,
        # We keep the sky130 reference area and pick aspect ratios that hold 70 nA deep in weak inversion
        # on mos_tt (gm Vt / Id within 2 % of its value at 1 nA). Both devices use 8 um fingers to stay
        # inside the 10 um limit: nmos 32 by 8 um in 4 fingers, pmos 64 by 4 um in 8 fingers. The gate is
        # found with the device as a diode (nmos drain at 81 mV), and the nmos current still rises with
        # drain voltage at 8 um. At the probe's 0.5 V drain it carries about 93 nA, and its figure moves
        # by 0.5 % between 93 nA and 72 nA. The thick-oxide nmos of the loop is probed at the thin-oxide
        # nmos's geometry, and the thick-oxide pmos of the filter at the thin-oxide nmos's.
        "aspect": {"nmos": 4.0, "pmos": 16.0, "nmos_thick": 4.0, "pmos_thick": 4.0},
        "fingers": {"nmos": 4, "pmos": 8, "nmos_thick": 4, "pmos_thick": 4},
    },
}

# Loop cell, from the loop study. Densities are per square at the largest loop current. The nmos pair is
# thick-oxide: a thin-oxide diode sits within a few mV of Vgs = 0 at ff and 85 C. Its cascodes are
# thin-oxide and narrow, so that their lower threshold gives the lower devices drain voltage and little gate
# current tunnels from the sense node into A.
LOOP = {
    "m": 0.5,
    "nmos_role": "nmos_thick",
    "nmos_density_a": 5.54e-9,
    "pmos_density_a": 11.08e-9,
    "pmos_length_min_um": 2.5,
    "cascode_role": "nmos",
    # narrow enough to leave M2C the headroom that the summed sense diode takes at ss
    "cascode_ratio": 0.004,
    "cascode_length_um": 4.0,
    "finger_max_um": {"nmos": 10.0, "pmos": 10.0, "cascode": 10.0},
    "sense": {"model": "sg13_lv_pmos", "w": 15.0, "l": 10.0, "fingers": 2},
}

# Converter. Densities are per square at the largest current of the device. The F array's unit count sets
# the output trim's step, 1 / (N a).
CONVERTER = {
    "n": 30,
    "margin": 1.25,
    "trickle_a": 0.1e-9,
    "mux_farad": 1.5e-12,
    "trim_units": 200,
    "filter_role": "pmos_thick",
    # The conveyor's stack (pmos diode, both followers, nmos diode) must fit 1.14 V at ss and 0 C with
    # 4 V_T + 50 mV on each follower: the pmos mirrors are thin-oxide at a W/L of about 3.6, which keeps
    # their diode 4 V_T above Vsg = 0 at ff and 85 C, and the thick-oxide nmos mirrors sit at a high W/L.
    "conveyor_pmos_role": "pmos",
    "conveyor_nmos_role": "nmos_thick",
    "filter_density_a": 0.5e-9,
    "nmos_density_a": 1.0e-9,
    "pmos_density_a": 40e-9,
    "conveyor_loss": 0.004,
    # the first guess of every group's layout factor, before its unit array is drawn
    "layout_factor": 2.0,
    "sense_role": "pmos",
    "sense_aspect": 2.0,
    # Ns carries 2 IB or more, 9.7 nA at m = 0.5, and must sit 4 V_T above Vgs = 0 at ff and 85 C
    "delivery_density_a": 1.6e-9,
    "series_groups": ("sense", "delivery"),
    "sense_area_cap_um2": 300.0,
    "sense_cascode": (20.0, 10.0),
    "mim": {"model": "cap_cmim", "farad_um2": 1.5e-15, "corner": {"tt": 1.0, "ss": 1.1, "ff": 0.9}},
    # a diode at I_B or less must be a pmos
    "pmos_diodes_at_ib": True,
}

# Cells around the loop. Sizes are W and L in um.
CIRCUIT = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "pmos_lvt": "sg13_lv_pmos",
    "follower_n": (2.0, 2.0),
    # Thick-oxide followers put the input pin midway between the pmos and nmos mirror diodes, so that both
    # followers keep their drain voltage at ss.
    "follower_pmos": "sg13_hv_pmos",
    "follower_p": (7.0, 1.0),
    "bias_diode": (20.0, 1.0),
    "cascode_l": 0.5,
    "finger_max_um": 10.0,
    "bias_share": 16,
    "pmos_bias_diode": (0.3, 10.0),
    "startup_pull": (0.3, 5.0),
    "trickle_width": 0.3,
    # a 0.3 um wide sg13_lv_pmos at L = 6.75 um carries 0.26 (ss), 0.32 (tt) and 0.39 nA (ff) from the
    # 20/1 bias diode at 45 nA, where its W/L gives 0.1 nA (one-off operating points)
    "trickle_narrow": 3.2,
    "length_max": 10.0,
    "mim_units": 4,
    "cascode_nmos_unit": (25.0, 0.5),
    # level servo of the loops' pmos gates: the floor's diode and its source-driven partner, 244 times
    # the diode's W/L
    "level_servo": True,
    "floor_diode": (1.0, 4.0),
    "floor_sense": (61.0, 1.0),
    # Node x sits 0.15 to 0.35 V above VSS, below the stacked bias's 0.35 V on the lower devices, which
    # left the copies into x at a lower drain voltage than their diode and put a 1 nA offset into x at tt
    # (one-off operating points). The wide-swing bias holds the lower devices about 5 V_T above VSS.
    "nmos_cascode_bias": "wide_swing",
    "wide_swing_ratio": 150.0,
    "wide_swing_width": 0.5,
    # On the trickle alone an empty averaging capacitor did not start at tt within 8 ms (F moved by
    # 10 mV), because the loops at 0.1 nA cannot carry the input. The kick pulls F down while 20 F-array
    # units carry less than two trickles, under a quarter of their least operating current (0.9 nA at a
    # 20 nA peak triangle), so that it stays off at the wide-range bench's 10 nA peak, where four trickles
    # held the output up at ff. A thin-oxide mirror leaked more than the reference at ff and never let K
    # rise (one-off transients).
    "start_kick": True,
    "kick_units": 20,
    "kick_mirror": (1.0, 4.0),
    "kick_nmos": "sg13_hv_nmos",
    "kick_sink": (0.3, 10.0),
    "kick_reference": 2.0,
}

# The sense path and the summing diode's cascodes, which the sizing checks. CIRCUIT carries the same entries.
# At 1.14 V the thick-oxide Ns leaves no room for a diode-connected cascode over it, so the summing
# diode is plain and its copies take a low-voltage cascode.
SENSE = {"summing_cascode": False, "nmos": "sg13_lv_nmos", "cascode_nmos_unit": (25.0, 0.5),
         "finger_max_um": 10.0}
