import numpy as np

TAP = 280.0
VIN = np.linspace(0.02, 0.36, 9)
SLOPE = 70.0                            # mV/ns at GAIN 7
LEVEL = 1.02
FOLLOWER = 0.5                          # V_SG of an ideal follower
CURRENT = 4.0 * (10 + np.arange(16))    # uA
DELAY = 1000.0                          # ps, every comparator delay


def listing(values):
    return "[" + ", ".join(repr(float(value)) for value in values) + "]"


def head(bench, corner="tt"):
    return f'bench = "{bench}"\ncorner = "{corner}"\ncommit = "0000000"\n'


def ideal_text(corner="tt", tap=TAP, slope=SLOPE, vdd=1.2, starts=None, widths=None, ratios=None, delay=DELAY,
               shifts=(0.0, 0.0), extra=""):
    starts = 500.0 + tap * np.arange(16) if starts is None else np.asarray(starts, dtype=float)
    widths = np.array([0.9 * tap] * 15 + [0.4 * tap]) if widths is None else np.asarray(widths, dtype=float)
    ratios = 0.6 + 0.0135 * np.arange(16) if ratios is None else ratios
    sampled = FOLLOWER + VIN
    slopes = slope * CURRENT[[0, 7, 15]] / CURRENT[7]
    delta = 0.2 * tap
    return f"""corner = "{corner}"
vdd = {vdd}

[ladder]
{head("ref_pulses", corner)}starts_ps = {listing(starts)}
widths_ps = {listing(widths)}

[latches]
{head("latch_delta", corner)}latches = [15, 8, 0]
delta_start_ps = {listing([delta] * 3)}
delta_end_ps = {listing([delta] * 3)}

[ramp]
{head("vtc_linearity", corner)}word = 7
level_v = {LEVEL}
vin_v = {listing(VIN)}
sampled_v = {listing(sampled)}
delay_ns = {listing((LEVEL - sampled) / slope * 1e3)}
slope_mv_ns = {listing([slope] * 9)}
slope_words = [0, 7, 15]
slope_words_mv_ns = {listing(slopes)}
sampled_words_v = [0.69, 0.69, 0.69]

[gain]
{head("gain_range", corner)}current_ua = {listing(CURRENT)}

[memory]
{head("ramp_memory", corner)}input_low_v = 0.02
input_high_v = 0.36
far_low_v = 0.36
far_high_v = 0.02
shift_low_mv = {shifts[0]}
shift_high_mv = {shifts[1]}

[comparator]
{head("comparator_delay", corner)}levels_v = [0.9, 0.75]
lengths_ns = [[0.3, 5.0], [0.3, 5.0]]
delays_ps = [[{delay}, {delay}], [{delay}, {delay}]]
overdrive_mv = [30.0, 300.0]
saturated_ps = [[{delay}, "none"], [{delay}, {delay}]]

[offset]
{head("offset_sweep", corner)}ratios = {listing(ratios)}

[timing]
{head("plan", corner)}period_ns = 12.5
window_ns = 2.0
pulse_path_taps = 1.0
enable_fraction = 0.5
input_width_taps = 0.6
{extra}"""
