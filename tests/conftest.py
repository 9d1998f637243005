"""Inputs shared by several test files."""

# bad spec files with a phrase the message must carry
BAD_SPECS = [
    ("t_spec_nokit.toml", "unknown kit 'nokit'"),
    ("t_spec_missing_field.toml", "missing field(s) ripple_pp"),
    ("t_spec_text_number.toml", "supply_v must be a number"),
    ("t_spec_reversed_range.toml", "temp_range_c must rise"),
    ("t_spec_negative_current.toml", "input_peak_a must be positive"),
    ("t_spec_not_toml.toml", "not valid TOML"),
    ("t_spec_mismatch_peak_outside.toml", "mismatch_peak_a = 1.2e-07 lies outside input_peak_a"),
    ("t_spec_absent.toml", "no such spec file"),
]
