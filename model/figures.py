"""Block figures of the receiver model"""
import math


class FigureError(ValueError):
    """A block figure that is missing, garbled or out of range."""


# Name, unit, lowest and highest accepted value
FIGURES = (
    ("vdd", "V", 0.8, 1.6),
    ("vin_pp", "V", 1e-3, 1.0),
    ("coupling_f", "F", 1e-15, 1e-12),
    ("termination_ohm", "ohm", 10.0, 1e5),
    ("input_node_f", "F", 1e-15, 1e-12),
    ("transmitter_rise_s", "s", 1e-12, 200e-12),
    ("preamp_gain", "V/V", 1.0, 1000.0),
    ("preamp_bandwidth_hz", "Hz", 1e8, 1e11),
    ("preamp_stages", "", 1, 6),
    ("coupling_divider", "V/V", 0.05, 1.0),
    ("coupling_tau_s", "s", 1e-10, 1e-6),
    ("hyst_threshold_v", "V", 1e-4, 1.0),
    ("hyst_threshold_pulse_v", "V", 1e-4, 1.0),
    ("hyst_tau_s", "s", 1e-13, 1e-9),
    ("hyst_delay_s", "s", 0.0, 1e-9),
    ("hyst_swing_v", "V", 1e-3, 2.0),
    ("hyst_baseline_v", "V", -0.1, 0.1),
    ("lin_gain", "V/V", 0.05, 100.0),
    ("lin_bandwidth_hz", "Hz", 1e8, 1e12),
    ("lin_delay_s", "s", 0.0, 1e-9),
    ("summer_weight_hyst", "V/V", 0.01, 10.0),
    ("summer_weight_lin", "V/V", 0.01, 10.0),
    ("summer_bandwidth_hz", "Hz", 1e8, 1e12),
    ("path_pulse_v", "V", 1e-4, 1.0),
    ("buffer_delay_s", "s", 0.0, 1e-9),
    ("buffer_duty_error_ui", "UI", 0.0, 0.5),
    ("noise_rms_v", "V", 0.0, 0.1),
    ("noise_slow_rms_v", "V", 0.0, 0.1),
    ("noise_slow_hz", "Hz", 1e3, 1e9),
    ("trim_step_v", "V", 1e-6, 0.1),
    ("trim_pulse_step_v", "V", 1e-6, 0.1),
    ("injected_pulse_v", "V", 1e-4, 1.0),
)

NAMES = tuple(name for name, *_ in FIGURES)
UNITS = {name: unit for name, unit, *_ in FIGURES}


def validate(figures):
    """Checked copy of the block figures, floats in SI units, or FigureError naming every fault."""
    if not isinstance(figures, dict):
        raise FigureError(f"the block figures must be a dict, not {type(figures).__name__}")
    faults = []

    # Check the key set
    missing = [name for name in NAMES if name not in figures]
    unknown = sorted(str(name) for name in figures if name not in NAMES)
    if missing:
        faults.append(f"missing {', '.join(missing)}")
    if unknown:
        faults.append(f"unknown {', '.join(unknown)}")

    # Check each value
    checked = {}
    for name, unit, low, high in FIGURES:
        if name not in figures:
            continue
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            faults.append(f"{name} = {value!r} is not a number")
            continue
        value = float(value)
        if not math.isfinite(value):
            faults.append(f"{name} = {value} is not finite")
        elif not low <= value <= high:
            faults.append(f"{name} = {value:.4g} {unit} lies outside {low:.4g} to {high:.4g} {unit}")
        else:
            checked[name] = value

    # Check the figures that depend on each other
    if not faults:
        if checked["preamp_stages"] != round(checked["preamp_stages"]):
            faults.append(f"preamp_stages = {checked['preamp_stages']:g} is not a whole number")
        if checked["hyst_threshold_pulse_v"] < checked["hyst_threshold_v"]:
            faults.append(f"hyst_threshold_pulse_v ({checked['hyst_threshold_pulse_v']:.4g} V) lies below"
                          f" hyst_threshold_v ({checked['hyst_threshold_v']:.4g} V)")
        if checked["noise_slow_rms_v"] > checked["noise_rms_v"]:
            faults.append(f"noise_slow_rms_v ({checked['noise_slow_rms_v']:.4g} V) exceeds"
                          f" noise_rms_v ({checked['noise_rms_v']:.4g} V)")
    if faults:
        raise FigureError("block figures: " + "; ".join(faults))
    return checked
