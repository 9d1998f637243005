# Supply given as text
kit = "sky130"
supply_v = "1.8 V"
temp_range_c = [0, 85]
input_peak_a = [20e-9, 100e-9]
supply_tolerance = 0.05
f_min_hz = 20e3
ripple_pp = 0.01

# relative error (eq. 28), supply current at the largest input and block area
error_max = 0.05
supply_current_max_a = 1.5e-6
area_max_um2 = 80000
mismatch_peak_a = 50e-9
mismatch_error = 0.08
mismatch_yield = 0.9
mismatch_runs = 40
