#!/usr/bin/env python3
"""Fit the real-number model from block runs at one corner, and judge its drive against the whole macro."""

import os
import re
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OSDI = os.path.join(ROOT, "build", "veriloga", "efuse.osdi")

VREF = 1.2
RA_OVER_R1 = 15.0 / 8.0
RAIL_RATIO = 2.0
V_CENTRE = 7.0
T_CENTRE = 27.0
FIT_TEMPS = (-40, 27, 125)
ILOAD = 20e-6
SWITCH_DRIVES = ("4.0", "4.5", "5.0")
SWITCH_OHMS = (200, 300, 1000)
INTACT_OHM = 300.0
VPP_POINTS = np.arange(5.5, 9.0 + 1e-9, 0.5)
READ_MODES = {"normal": "TRIP_OHM", "blown": "TRIP_BLOWN_OHM", "intact": "TRIP_INTACT_OHM"}
# ready deck: drive trapezoids from below the clear level to above the set level, in V, V/s and s
READY_LOW = 3.0
READY_HIGH = 5.0
# the latest set edge, ss_hot at VPP 9 V, comes 0.3 V below READY_HIGH at the fastest slew
READY_SLEWS = (0.05e6, 0.1e6, 0.15e6)
READY_START = 3e-6
READY_HOLD = 3e-6
READY_VPPS = (5.5, 7.0, 9.0)


class FitError(Exception):
    pass


# ngspice output

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, scale first."""
    if not os.path.isfile(path):
        raise FitError(f"no table {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != columns + 1:
        raise FitError(f"{path}: {len(names)} columns in the header, {columns + 1} expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise FitError(f"{path} line {number}: {len(fields)} fields, {columns + 1} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path} line {number}: not a number in {line!r}") from None
    if not rows:
        raise FitError(f"{path} holds no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return data


def check_log(text, name):
    """An ngspice run passes only with no error line and its closing echo."""
    for line in text.splitlines():
        if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.IGNORECASE):
            raise FitError(f"{name}: {line.strip()}")
    if "deck done" not in text:
        raise FitError(f"{name}: the deck did not reach its end")


def kit_subset(kit_text, wanted, defined):
    """The kit's standard cell subcircuits that the decks use and the netlist does not define."""
    cells = []
    for name in sorted(set(wanted) - set(defined)):
        match = re.search(r"^\.subckt %s\s.*?^\.ends" % re.escape(name), kit_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise FitError(f"the kit has no {name}")
        cells.append(match.group(0))
    return "\n\n".join(cells) + "\n"


def subcircuits(text):
    return [name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)]


def standard_cells(text):
    return [name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)]


def flatten(path, seen=()):
    """A deck with its .include lines of project files written out in place."""
    if path in seen:
        raise FitError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                target = os.path.join(ROOT, match.group(1))
                if not os.path.isfile(target):
                    raise FitError(f"{path} includes {match.group(1)}, which is not in the project")
                lines.append(flatten(target, seen + (path,)))
            else:
                lines.append(line)
    return "".join(lines)


class Runner:
    def __init__(self, folder, header, netlist, kit):
        self.folder = folder
        self.tokens = {"@HEADER@": header, "@NETLIST@": netlist, "@KIT@": kit}
        self.seconds = {}

    def run(self, name, text, **tokens):
        for key, value in {**self.tokens, **{f"@{k.upper()}@": v for k, v in tokens.items()}}.items():
            text = text.replace(key, str(value))
        if re.search(r"@[A-Z]+@", text):
            raise FitError(f"{name}: a token was left in the deck")
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        self.seconds[name] = time.monotonic() - start
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise FitError(f"{name}: ngspice exited with {result.returncode}")
        check_log(log, name)

    def table(self, name, columns):
        return read_table(os.path.join(self.folder, name), columns)


# fits

def fit_bias(tables):
    """Relative error of VPP - VA against VREF * RA / R1, polynomial in VPP and temperature."""
    rows = []
    for temp, data in tables.items():
        vpp, va = data[:, 1], data[:, 2]
        for v, drop in zip(vpp, vpp - va):
            rows.append((v - V_CENTRE, (temp - T_CENTRE) / 100.0, drop))
    dv, dt, drop = (np.array(column) for column in zip(*rows))
    error = drop / (VREF * RA_OVER_R1) - 1.0
    basis = np.column_stack([np.ones_like(dv), dv, dv * dv, dt, dt * dt, dv * dt])
    coef, *_ = np.linalg.lstsq(basis, error, rcond=None)
    residual_mv = 1e3 * VREF * RA_OVER_R1 * np.max(np.abs(basis @ coef - error))
    names = ("BIAS_E0", "BIAS_EV", "BIAS_EV2", "BIAS_ET", "BIAS_ET2", "BIAS_EVT")
    return dict(zip(names, coef)), residual_mv


def fit_rail(tables, base, loaded):
    """Relative error of the ratio (VPP - VL) / (VPP - VA), and the drive lost per ampere of load."""
    rows = []
    for celsius, data in tables.items():
        vpp, va, vl = data[:, 1], data[:, 2], data[:, 3]
        for v, ratio in zip(vpp, (vpp - vl) / (vpp - va)):
            rows.append((v - V_CENTRE, (celsius - T_CENTRE) / 100.0, ratio))
    dv, dt, ratio = (np.array(column) for column in zip(*rows))
    error = ratio / RAIL_RATIO - 1.0
    basis = np.column_stack([np.ones_like(dv), dv, dv * dv, dt, dv * dt])
    coef, *_ = np.linalg.lstsq(basis, error, rcond=None)
    residual_mv = 1e3 * 4.5 * np.max(np.abs(basis @ coef - error))

    if base.shape != loaded.shape or not np.allclose(base[:, 0], loaded[:, 0]):
        raise FitError("the loaded rail sweep does not match the unloaded one")
    lost = (base[:, 1] - base[:, 3]) - (loaded[:, 1] - loaded[:, 3])
    rout = float(np.mean(lost) / ILOAD)
    names = ("RAIL_E0", "RAIL_EV", "RAIL_EV2", "RAIL_ET", "RAIL_EVT")
    values = dict(zip(names, coef))
    values["RAIL_ROUT"] = rout
    return values, residual_mv


def switch_current(k, vt, theta, lam, drive, vsd):
    """The model's pfet law, as in snapfuse_model.sv."""
    drive, vsd = np.broadcast_arrays(np.asarray(drive, float), np.asarray(vsd, float))
    vov = drive - vt
    gain = k / (1.0 + theta * np.maximum(vov, 0.0))
    triode = gain * (vov * vsd - 0.5 * vsd * vsd)
    saturated = 0.5 * gain * vov * vov
    current = np.where(vsd < vov, triode, saturated) * (1.0 + lam * vsd)
    return np.where((vov > 0) & (vsd > 0), current, 0.0)


def fit_column(idle, on, sweeps):
    """Current that a programming column puts into VL, the footer's resistance and the switch law."""
    if idle.shape != on.shape:
        raise FitError("the idle and programming column sweeps differ in length")
    # an idle buffer passes only leakage into VL, so more than this is a false operating point
    if np.max(np.abs(idle[:, 5])) > 1e-6:
        raise FitError("the idle column passes %.3g A into VL" % np.max(np.abs(idle[:, 5])))
    column_load = float(np.mean(on[:, 5] - idle[:, 5]))

    drive, vsd, current, fb = [], [], [], []
    for (_, ohm), data in sweeps.items():
        vpp, vl, fz, footer = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
        drive.append(vpp - vl)
        vsd.append(vpp - fz)
        current.append((fz - footer) / ohm)
        fb.append(footer)
    drive, vsd, current, fb = (np.concatenate(x) for x in (drive, vsd, current, fb))
    if np.any(current <= 0):
        raise FitError("a switch run gave no current into its fuse")
    footer_ohm = float(np.sum(fb * current) / np.sum(current * current))

    def residual(p):
        return switch_current(*p, drive, vsd) / current - 1.0

    fit = least_squares(residual, x0=[5e-3, 1.0, 0.1, 0.01],
                        bounds=([1e-5, 0.0, 0.0, 0.0], [1.0, 3.0, 5.0, 1.0]))
    if not fit.success:
        raise FitError("the switch fit did not converge: " + fit.message)
    worst_pct = 100.0 * float(np.max(np.abs(residual(fit.x))))
    values = dict(zip(("SW_K", "SW_VT", "SW_THETA", "SW_LAMBDA"), map(float, fit.x)))
    values.update(COLUMN_LOAD=column_load, FOOTER_OHM=footer_ohm)
    return values, worst_pct


def fit_wake(data, release):
    """Delay and time constant of the drive after pd falls, against its final value."""
    t, drive = data[:, 0], data[:, 1] - data[:, 2]
    final = float(np.mean(drive[t >= t[-1] - 1e-6]))
    if final < 1.0:
        raise FitError(f"the rail did not wake: final drive {final:.3f} V")
    after = t >= release
    elapsed_ns = (t[after] - release) * 1e9
    shape = drive[after] / final

    def response(p, x):
        delay, tau = p
        return np.where(x > delay, 1.0 - np.exp(-(x - delay) / tau), 0.0)

    # start where the drive first passes half its final value
    half = elapsed_ns[np.argmax(shape > 0.5)]
    fit = least_squares(lambda p: response(p, elapsed_ns) - shape, x0=[0.8 * half, 0.5 * half + 10.0],
                        bounds=([0.0, 1.0], [1e5, 1e5]))
    if not fit.success:
        raise FitError("the wake fit did not converge: " + fit.message)
    return {"WAKE_DELAY_NS": float(fit.x[0]), "WAKE_TAU_NS": float(fit.x[1])}, final


def crossing(x, y, level, rising=True, last=False):
    """Linearly interpolated x where y passes level."""
    above = y > level if rising else y < level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise FitError("no crossing of %g" % level)
    i = edges[-1] if last else edges[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def trip(sweep):
    """Fuse resistance at which sense equals reference in one DC sweep of the fuse."""
    ohm, difference = sweep[:, 0], sweep[:, 1] - sweep[:, 2]
    if np.any(np.diff(ohm) <= 0):
        raise FitError("the fuse resistance does not rise through the sweep")
    if np.any(np.diff(difference) <= 0):
        raise FitError("sense minus reference does not rise with the fuse resistance")
    return crossing(ohm, difference, 0.0)


def fit_read(trips, wave, vdd, strobe_after):
    """The fuse resistance where sense equals reference in each read mode, and the slower strobe-to-q time of the
    two bits."""
    if set(trips) != set(READ_MODES):
        raise FitError("the trip sweeps are not one for each of " + ", ".join(READ_MODES))
    values = {name: trip(trips[mode]) for mode, name in READ_MODES.items()}
    if not values["TRIP_INTACT_OHM"] < values["TRIP_OHM"] < values["TRIP_BLOWN_OHM"]:
        raise FitError("the trips are not in the order intact margin, normal, blown margin: %.0f, %.0f, %.0f ohm"
                       % (values["TRIP_INTACT_OHM"], values["TRIP_OHM"], values["TRIP_BLOWN_OHM"]))

    t, strobe, intact, blown = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
    half = vdd / 2
    late = t > strobe_after
    t_strobe = crossing(t[late], strobe[late], half)
    if intact[-1] > half or blown[-1] < half:
        raise FitError("the read gave the wrong bits")
    t_intact = crossing(t, intact, half, rising=False, last=True)
    t_blown = crossing(t, blown, half, last=True)
    if min(t_intact, t_blown) <= t_strobe:
        raise FitError("q moved before the strobe")
    values["READ_DELAY_NS"] = 1e9 * (max(t_intact, t_blown) - t_strobe)
    return values


def ready_schedule(slews=READY_SLEWS):
    """Drive corners of the ready deck's trapezoids, each ramp's start and end, and the run's length, in seconds."""
    t = READY_START
    points = [(0.0, 0.0), (t, 0.0), (t + 1e-6, READY_LOW), (t + 1e-6 + READY_HOLD, READY_LOW)]
    t = points[-1][0]
    ramps = []
    for slew in slews:
        span = (READY_HIGH - READY_LOW) / slew
        for level in (READY_HIGH, READY_LOW):
            ramps.append((t, t + span))
            points += [(t + span, level), (t + span + READY_HOLD, level)]
            t += span + READY_HOLD
    points += [(t + 1e-6, 0.0), (t + 2e-6, 0.0)]
    return points, ramps, t + 2e-6


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def edges(t, y, level):
    """Times where y passes level, linearly interpolated, each with True for a rising pass."""
    above = y > level
    found = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        found.append((float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])), bool(above[i + 1])))
    return found


def ready_edges(data, ramps, vdd):
    """(slew, drive) at each ready edge, the rising ones under True and the falling ones under False, with one edge
    on each ramp and none elsewhere."""
    t, drive, ready = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    if ready[0] > vdd / 2:
        raise FitError("ready was high before the first ramp")
    found = edges(t, ready, vdd / 2)
    if len(found) != len(ramps):
        raise FitError(f"ready moved {len(found)} times on {len(ramps)} ramps")
    points = {True: [], False: []}
    for (start, end), (when, rising) in zip(ramps, found):
        if not start < when < end:
            raise FitError("ready %s at %.3f us, outside its ramp from %.3f to %.3f us"
                           % ("set" if rising else "cleared", 1e6 * when, 1e6 * start, 1e6 * end))
        slew = float((np.interp(end, t, drive) - np.interp(start, t, drive)) / (end - start))
        if (slew > 0) != rising:
            raise FitError("ready %s on a drive that %s" % ("set" if rising else "cleared", "fell" if rising else "rose"))
        points[rising].append((slew, float(np.interp(when, t, drive))))
    return points


def fit_ready(tables, ramps, vdd):
    """Drive levels of ready at VPP 7 V with their relative change over VPP, and its filter times, from the drive at
    each ready edge against the ramp's slew, and the worst edge of the fitted model against the circuit in volts.

    On a ramp of slew s the edge comes a filter time F after the drive passes its level V, at a drive of V + s F, so
    at each VPP a line through the edges of each direction gives V and F."""
    if V_CENTRE not in tables or len(tables) < 3:
        raise FitError(f"the ready runs need VPP {V_CENTRE} V and two more points")
    runs = {vpp: ready_edges(data, ramps, vdd) for vpp, data in tables.items()}
    levels, filters = {}, {}
    for rising, name in ((True, "SET"), (False, "CLEAR")):
        for vpp, points in runs.items():
            slews, at_edge = (np.array(column) for column in zip(*points[rising]))
            if len(np.unique(np.round(slews, -3))) < 2:
                raise FitError(f"ready {name.lower()} edges at VPP {vpp} V on fewer than two slews")
            basis = np.column_stack([np.ones_like(slews), slews])
            (level, filter_time), *_ = np.linalg.lstsq(basis, at_edge, rcond=None)
            if filter_time <= 0:
                raise FitError("ready %s %.1f ns before the drive passes its level at VPP %g V"
                               % (name.lower(), -1e9 * filter_time, vpp))
            levels[name, vpp] = float(level)
            filters.setdefault(name, []).append(float(filter_time))

    # both levels are taps of one string, so one relative curve in VPP serves them
    dv, relative = [], []
    for (name, vpp), level in levels.items():
        dv.append(vpp - V_CENTRE)
        relative.append(level / levels[name, V_CENTRE] - 1.0)
    dv, relative = np.array(dv), np.array(relative)
    (slope, curvature), *_ = np.linalg.lstsq(np.column_stack([dv, dv * dv]), relative, rcond=None)

    values = {"READY_EV": float(slope), "READY_EV2": float(curvature)}
    for name in ("SET", "CLEAR"):
        values[f"READY_{name}_V"] = levels[name, V_CENTRE]
        values[f"READY_{name}_FILTER_NS"] = 1e9 * float(np.mean(filters[name]))
    for vpp in tables:
        if levels["CLEAR", vpp] >= levels["SET", vpp]:
            raise FitError("ready clears at %.3f V, not below its set level of %.3f V, at VPP %g V"
                           % (levels["CLEAR", vpp], levels["SET", vpp], vpp))

    worst = 0.0
    for vpp, points in runs.items():
        d = vpp - V_CENTRE
        for rising, name in ((True, "SET"), (False, "CLEAR")):
            level = values[f"READY_{name}_V"] * (1.0 + slope * d + curvature * d * d)
            for slew, at_edge in points[rising]:
                modelled = level + slew * 1e-9 * values[f"READY_{name}_FILTER_NS"]
                worst = max(worst, abs(modelled - at_edge))
    return values, worst


# model against the macro

def parse_model_drive(text):
    """Rows (state, temperature, VPP, drive) that tb_drive printed; it must end with its closing line."""
    rows = []
    for line in text.splitlines():
        if line.startswith("drive "):
            match = re.fullmatch(r"drive state=(idle|program) temp=(\S+) vpp=(\S+) vdrv=(\S+)", line.strip())
            if not match:
                raise FitError(f"unreadable model line {line!r}")
            try:
                numbers = [float(match.group(k)) for k in (2, 3, 4)]
            except ValueError:
                raise FitError(f"unreadable model line {line!r}") from None
            if not np.all(np.isfinite(numbers)):
                raise FitError(f"model line with a value that is not finite: {line!r}")
            rows.append((match.group(1), *numbers))
    if "sweep done" not in text:
        raise FitError("the model sweep did not finish")
    if not rows:
        raise FitError("the model printed no drive")
    return rows


def run_model(folder, include, start, stop, step, extra=()):
    image = os.path.join(folder, "tb_drive.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("snapfuse_model.sv", "tb_drive.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", include, *extra, "-o", image, *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise FitError("iverilog: " + (compile_run.stderr.strip() or f"exit {compile_run.returncode}"))
    result = subprocess.run(["vvp", "-n", image, f"+vpp_start={start}", f"+vpp_stop={stop}", f"+vpp_step={step}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("vvp: " + (result.stdout + result.stderr).strip()[-500:])
    return parse_model_drive(result.stdout)


def worst_difference(model, circuit):
    """Largest |model - circuit| over matching (state, VPP) points; every circuit point must be modelled."""
    table = {(state, round(vpp, 6)): drive for state, _, vpp, drive in model}
    worst = 0.0
    for state, vpp, drive in circuit:
        key = (state, round(vpp, 6))
        if key not in table:
            raise FitError(f"the model has no point {state} at VPP {vpp}")
        worst = max(worst, abs(table[key] - drive))
    return worst


def params_line(corner, netlist_text):
    extracted = re.findall(r"^\*\s*(\w+), extracted", netlist_text, re.MULTILINE)
    cells = [name for name in subcircuits(netlist_text) if not name.startswith("sky130_fd_sc_hd__")]
    schematic = [name for name in cells if name not in extracted]
    netlists = (", ".join(extracted) + " extracted" if extracted else "no cell extracted") + \
        (", " + ", ".join(schematic) + " schematic" if schematic else "")
    return (f"generated by model/characterise.py (signoff sim signoff/snapfuse.toml model --corner {corner}) "
            f"at corner {corner} from {netlists}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; run this through signoff")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    kit_path = os.path.join(environment("PDK_ROOT"), KIT_CELLS)
    if not os.path.isfile(OSDI):
        raise FitError(f"no {OSDI}; run make all")

    with open(netlist) as handle:
        netlist_text = handle.read()
    decks = {name: open(os.path.join(DECKS, f"{name}.sp")).read() for name in ("bias", "rail", "column", "wake", "read", "ready")}
    decks["macro"] = open(os.path.join(DECKS, "macro.sp")).read().replace("@RIG@", flatten(os.path.join(ROOT, "benches", "rig.spice")))
    with open(kit_path) as handle:
        kit_text = handle.read()
    wanted = standard_cells(netlist_text + "".join(decks.values()))
    kit = os.path.join(folder, "kit_cells.spice")
    with open(kit, "w") as handle:
        handle.write(kit_subset(kit_text, wanted, subcircuits(netlist_text)))

    runner = Runner(folder, header, netlist, kit)
    values = {"TEMP_C": temp}
    figures = {}

    # bias_gen
    runner.run("bias", decks["bias"])
    fit, figures["bias_fit_mv"] = fit_bias({t: runner.table(f"bias_{t}.txt", 2) for t in FIT_TEMPS})
    values.update(fit)

    # rail_reg
    runner.run("rail", decks["rail"], temp=temp, iload=ILOAD)
    rail = {t: runner.table(f"rail_{t}.txt", 3) for t in FIT_TEMPS}
    fit, figures["rail_fit_mv"] = fit_rail(rail, runner.table("rail_corner.txt", 3), runner.table("rail_load.txt", 3))
    values.update(fit)

    # one column: its load on VL, the footer and the switch
    runner.run("column", decks["column"], vdd=vdd)
    sweeps = {(drive, ohm): runner.table(f"switch_{drive}_{ohm}.txt", 4)
              for drive in SWITCH_DRIVES for ohm in SWITCH_OHMS}
    fit, figures["switch_fit_pct"] = fit_column(runner.table("column_idle.txt", 5), runner.table("column_on.txt", 5), sweeps)
    values.update(fit)

    # wake
    runner.run("wake", decks["wake"])
    fit, _ = fit_wake(runner.table("wake.txt", 2), release=1e-6)
    values.update(fit)

    # read_col
    runner.run("read", decks["read"], vdd=vdd)
    trips = {mode: runner.table(f"read_trip_{mode}.txt", 2) for mode in READ_MODES}
    values.update(fit_read(trips, runner.table("read_wave.txt", 3), vdd, strobe_after=30e-9))

    # ready_det
    points, ramps, stop = ready_schedule()
    supplies = [f"{vpp:.1f}" for vpp in READY_VPPS]
    runner.run("ready", decks["ready"], drive=pwl(points), stop=f"{stop:.6g}", vpps=" ".join(supplies))
    fit, worst = fit_ready({vpp: runner.table(f"ready_{supply}.txt", 3) for vpp, supply in zip(READY_VPPS, supplies)},
                           ramps, vdd)
    values.update(fit)
    figures["ready_fit_mv"] = 1e3 * worst

    out = os.path.join(folder, "snapfuse_params.svh")
    params.write(out, values, params_line(corner, netlist_text))

    # the whole macro, which the fit never sees
    runner.run("macro", decks["macro"], osdi=OSDI, vdd=vdd)
    circuit = []
    for state in ("idle", "program"):
        data = runner.table(f"macro_{state}.txt", 2)
        if data.shape[0] != len(VPP_POINTS) or not np.allclose(data[:, 0], VPP_POINTS):
            raise FitError(f"the macro's {state} sweep is not VPP 5.5 to 9.0 V in 0.5 V steps")
        circuit += [(state, v, pin - vl) for v, pin, vl in data]

    model = run_model(folder, folder, VPP_POINTS[0], VPP_POINTS[-1], 0.5)
    drives = [drive for _, _, _, drive in model]
    figures["drive_err_mv"] = 1e3 * worst_difference(model, circuit)
    figures["vdrv_min"] = min(drives)
    figures["vdrv_max"] = max(drives)
    figures["circuit_vdrv_min"] = min(drive for _, _, drive in circuit)
    figures["circuit_vdrv_max"] = max(drive for _, _, drive in circuit)
    figures["trip_ohm"] = values["TRIP_OHM"]
    figures["trip_blown_ohm"] = values["TRIP_BLOWN_OHM"]
    figures["trip_intact_ohm"] = values["TRIP_INTACT_OHM"]
    figures["read_delay_ns"] = values["READ_DELAY_NS"]
    figures["wake_delay_ns"] = values["WAKE_DELAY_NS"]
    figures["wake_tau_ns"] = values["WAKE_TAU_NS"]
    figures["footer_ohm"] = values["FOOTER_OHM"]
    for name in ("READY_SET_V", "READY_CLEAR_V", "READY_SET_FILTER_NS", "READY_CLEAR_FILTER_NS"):
        figures[name.lower()] = values[name]
    # ready's levels at the ends of the VPP range, by the model's own law
    for vpp, label in ((VPP_POINTS[0], "5v5"), (VPP_POINTS[-1], "9v0")):
        dv = vpp - V_CENTRE
        scale = 1.0 + values["READY_EV"] * dv + values["READY_EV2"] * dv * dv
        figures[f"ready_set_v_{label}"] = values["READY_SET_V"] * scale
        figures[f"ready_clear_v_{label}"] = values["READY_CLEAR_V"] * scale

    modelled = {(state, round(vpp, 6)): drive for state, _, vpp, drive in model}
    for state, vpp, drive in circuit:
        print(f"# {state} VPP {vpp:.2f} V: circuit {drive:.5f} V, model {modelled[(state, round(vpp, 6))]:.5f} V")
    for name, seconds in runner.seconds.items():
        print(f"# {name} deck {seconds:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
