"""Parameter list of the real-number model and its include file."""

# name, unit, meaning
PARAMETERS = [
    ("TEMP_C", "C", "temperature the model runs at"),
    ("BIAS_E0", "", "bias_gen: relative error of VPP - VA at VPP 7 V, 27 C"),
    ("BIAS_EV", "1/V", "bias_gen: slope of that error with VPP"),
    ("BIAS_EV2", "1/V^2", "bias_gen: curvature with VPP"),
    ("BIAS_ET", "1/(100 C)", "bias_gen: slope with temperature"),
    ("BIAS_ET2", "1/(100 C)^2", "bias_gen: curvature with temperature"),
    ("BIAS_EVT", "1/(V 100 C)", "bias_gen: cross term"),
    ("RAIL_E0", "", "rail_reg: relative error of the ratio at VPP 7 V, 27 C, idle load"),
    ("RAIL_EV", "1/V", "rail_reg: slope of that error with VPP"),
    ("RAIL_EV2", "1/V^2", "rail_reg: curvature with VPP"),
    ("RAIL_ET", "1/(100 C)", "rail_reg: slope with temperature"),
    ("RAIL_EVT", "1/(V 100 C)", "rail_reg: cross term"),
    ("RAIL_ROUT", "ohm", "rail_reg: drive lost per ampere of extra load on VL"),
    ("COLUMN_LOAD", "A", "extra current that one programming column draws from VL"),
    ("WAKE_DELAY_NS", "ns", "wake: time from pd falling to VL leaving VPP"),
    ("WAKE_TAU_NS", "ns", "wake: settling time constant of the drive"),
    ("SW_K", "A/V^2", "fuse_switch: transconductance factor"),
    ("SW_VT", "V", "fuse_switch: threshold"),
    ("SW_THETA", "1/V", "fuse_switch: mobility reduction"),
    ("SW_LAMBDA", "1/V", "fuse_switch: output conductance"),
    ("FOOTER_OHM", "ohm", "footer: on-resistance from FB to PGND"),
    ("TRIP_OHM", "ohm", "read_col: fuse resistance at which sense equals reference"),
    ("TRIP_BLOWN_OHM", "ohm", "read_col: trip in the blown margin"),
    ("TRIP_INTACT_OHM", "ohm", "read_col: trip in the intact margin"),
    ("READ_DELAY_NS", "ns", "read_col: strobe to q"),
    ("READY_SET_V", "V", "ready: drive above which ready sets after the set filter time, at VPP 7 V"),
    ("READY_CLEAR_V", "V", "ready: drive below which ready clears after the clear filter time, at VPP 7 V"),
    ("READY_EV", "1/V", "ready: relative slope of both levels with VPP"),
    ("READY_EV2", "1/V^2", "ready: curvature of both levels with VPP"),
    ("READY_SET_FILTER_NS", "ns", "ready: time the drive must stay above READY_SET_V"),
    ("READY_CLEAR_FILTER_NS", "ns", "ready: time the drive must stay below READY_CLEAR_V"),
]

NAMES = [name for name, _, _ in PARAMETERS]


def render(values, first_line):
    """Text of snapfuse_params.svh; every parameter must have a finite value."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError("no value for " + ", ".join(missing))
    lines = ["// " + first_line]
    for name, unit, meaning in PARAMETERS:
        value = float(values[name])
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{name} is not finite")
        note = f"{meaning}, {unit}" if unit else meaning
        lines.append(f"parameter real {name} = {value:.9g};  // {note}")
    return "\n".join(lines) + "\n"


def write(path, values, first_line):
    text = render(values, first_line)
    with open(path, "w") as handle:
        handle.write(text)
