"""Datasheet plots from the run folders of signoff sim, and the list of the runs behind them."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from snapfuse_measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
DRIVE_LIMITS = (4.365, 4.635)
NETLISTS = "bias_gen and rail_reg extracted, rest schematic"
SIZE = (7, 4)
DPI = 100

# the rig returns the program current to ground through rgrid_program, exactly 1 ohm
RETURN_OHMS = 1.0

# below this the fuse current is leakage and edge charge, and V/I says nothing of the fuse
RESISTANCE_FLOOR = 1e-4

WAVES = {
    "drive": {"drive_idle.txt": ["vpp", "vdrv"], "drive_program.txt": ["vpp", "vdrv"]},
    "wake": {"wake_waves.txt": ["vpp", "vl", "vdrv", "pd"]},
    "pulse": {"pulse_waves.txt": ["vpp", "gate", "fz", "fb", "ret"]},
    "read": {"read_present.txt": ["rden", "strobe"] + [f"q{bit}" for bit in range(8)] + ["fz0", "fz7"]},
}

# name, bench, corners of its runs, and what the list says of it
PLOTS = [
    ("drive", "drive", CORNERS, "VPP - VL against VPP, idle and with column 7 programming, at the bench's own -40 and 125 C"),
    ("mismatch", None, ["tt"], "lowest and highest drive of the mismatch samples"),
    ("wake", "wake", ["tt"], "wake from a long sleep"),
    ("pulse", "pulse", ["tt"], "one program pulse into a 100 ohm fuse that blows"),
    ("read", "read", ["tt"], "read of the pattern 10110010, VDD 1.62 V"),
]
IMAGES = {
    "drive": "doc/drive_vpp.png",
    "mismatch": "doc/drive_mismatch.png",
    "wake": "doc/wake.png",
    "pulse": "doc/program_pulse.png",
    "read": "doc/read.png",
}


def run_folder(runs, bench, corner):
    """The --out folder of one signoff sim of a bench at a corner."""
    return Path(runs) / f"{bench}_{corner}"


def bench_runs(out, bench, corner):
    """Run folders of a bench at one corner under a signoff sim --out folder, with their conditions.

    A folder name is the corner followed by name_value pairs (tt_vpp_5.5, ss_hot_temp_-40).
    Mismatch samples are left out.
    """
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    runs = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir() or not (path.name == corner or path.name.startswith(corner + "_")):
            continue
        words = path.name[len(corner) + 1:].split("_") if path.name != corner else []
        if "sample" in words:
            continue
        if len(words) % 2 or not all(words[::2]) or not all(words[1::2]):
            raise MeasureError(f"{path}: cannot read the conditions in its name")
        conditions = dict(zip(words[::2], words[1::2]))
        if any(not re.fullmatch(r"[a-z]+", name) for name in conditions):
            raise MeasureError(f"{path}: cannot read the conditions in its name")
        if not (path / "run.log").is_file():
            raise MeasureError(f"{path}: no run.log")
        runs.append((path, conditions))
    if not runs:
        raise MeasureError(f"{folder}: no run at {corner}")
    return runs


def read_run(path, bench):
    """The waveforms that a bench writes, by file stem and name."""
    waves = {}
    for name, columns in WAVES[bench].items():
        waves[Path(name).stem] = read_wrdata(Path(path) / name, columns)
    return waves


def read_mismatch(path):
    """Lowest and highest drive per mismatch sample at tt, as two arrays, and the sample count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {"drive_low_mismatch": [], "drive_high_mismatch": []}
    samples = set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in found:
                continue
            place = f"{path}:{reader.line_num}"
            match = re.fullmatch(r"tt( \S+=\S+)* sample (\d+)", (line["where"] or "").strip())
            if not match:
                raise MeasureError(f"{place}: {line['where']!r} is not a sample at tt")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{place}: value {line['value']!r} is not a number") from None
            if not np.isfinite(value):
                raise MeasureError(f"{place}: value {line['value']!r}")
            found[line["row"]].append(value)
            samples.add(int(match.group(2)))
    low, high = (np.array(found[name]) for name in found)
    if len(low) == 0 or len(high) == 0:
        raise MeasureError(f"{path}: no drive_low_mismatch or drive_high_mismatch values")
    return low, high, len(samples)


def fuse_current(pulse):
    """Fuse current from the program return, and the fuse resistance where the current is real."""
    current = pulse["ret"] / RETURN_OHMS
    across = pulse["fz"] - pulse["fb"]
    resistance = np.full_like(current, np.nan)
    real = current > RESISTANCE_FLOOR
    resistance[real] = across[real] / current[real]
    return current, resistance


def label(conditions):
    forms = {"vpp": "VPP {} V", "vdd": "VDD {} V", "temp": "{} C"}
    return ", ".join(forms.get(name, name + " {}").format(value) for name, value in conditions.items())


def finish(figure, png, title, corners):
    figure.suptitle(f"{title}\n{corners}, {NETLISTS}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def plot_drive(runs, png):
    # the bench sets the temperature itself, so corners that differ only in temperature give the same
    # curves; those are drawn once under both names
    curves = []
    read = []
    for color, corner in enumerate(CORNERS):
        for path, conditions in bench_runs(run_folder(runs, "drive", corner), "drive", corner):
            waves = read_run(path, "drive")
            read.append(path)
            for curve in curves:
                if curve["conditions"] == conditions and all(
                        np.array_equal(curve["waves"][stem][1][name], waves[stem][1][name])
                        for stem in waves for name in ("vpp", "vdrv")):
                    curve["corners"].append(corner)
                    break
            else:
                curves.append({"corners": [corner], "conditions": conditions, "waves": waves, "color": color})

    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for curve in curves:
        style = "--" if float(curve["conditions"].get("temp", 27)) < 27 else "-"
        name = f"{' = '.join(curve['corners'])}, {label(curve['conditions'])}"
        for axis, stem in zip(axes, ("drive_idle", "drive_program")):
            _, wave = curve["waves"][stem]
            axis.plot(wave["vpp"], wave["vdrv"], style, color=f"C{curve['color']}", label=name)
    for axis, title in zip(axes, ("idle", "column 7 programming")):
        for limit in DRIVE_LIMITS:
            axis.axhline(limit, color="k", linewidth=0.8, label="limits" if limit == DRIVE_LIMITS[0] else None)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("VPP (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VPP - VL (V)")
    axes[0].set_ylim(DRIVE_LIMITS[0] - 0.02, DRIVE_LIMITS[1] + 0.02)
    axes[0].legend(fontsize=6, ncol=2, loc="lower center")
    finish(figure, png, "Gate drive against VPP", "tt, ss_hot, ss_cold, ff_hot and ff_cold")
    return read


def plot_mismatch(values, png):
    low, high, samples = read_mismatch(values)
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(DRIVE_LIMITS[0], DRIVE_LIMITS[1] + 0.001, 0.002)
    axis.hist(low, bins=bins, alpha=0.7, label=f"lowest over VPP ({len(low)} values)")
    axis.hist(high, bins=bins, alpha=0.7, label=f"highest over VPP ({len(high)} values)")
    for limit in DRIVE_LIMITS:
        axis.axvline(limit, color="k", linewidth=0.8, label="limits" if limit == DRIVE_LIMITS[0] else None)
    axis.set_xlim(DRIVE_LIMITS[0] - 0.01, DRIVE_LIMITS[1] + 0.01)
    axis.set_xlabel("VPP - VL (V)")
    axis.set_ylabel("count")
    axis.legend(fontsize=8)
    finish(figure, png, f"Gate drive, {samples} fixed-seed mismatch samples at -40 and 125 C", "tt")
    return [Path(values)]


def plot_wake(runs, png):
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    read = []
    for color, (path, conditions) in enumerate(bench_runs(run_folder(runs, "wake", "tt"), "wake", "tt")):
        time, wave = read_run(path, "wake")["wake_waves"]
        micro = time * 1e6
        name = label(conditions)
        axes[0].plot(micro, wave["vpp"], ":", color=f"C{color}")
        axes[0].plot(micro, wave["vl"], color=f"C{color}", label=f"VL, {name}")
        axes[1].plot(micro, wave["vdrv"], color=f"C{color}", label=name)
        axes[2].plot(micro, wave["pd"], color=f"C{color}")
        read.append(path)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].set_ylabel("VPP - VL (V)")
    axes[2].set_ylabel("pd (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    finish(figure, png, "Wake from power-down (VPP dotted)", "tt")
    return read


def plot_pulse(runs, png):
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    read = []
    for color, (path, conditions) in enumerate(bench_runs(run_folder(runs, "pulse", "tt"), "pulse", "tt")):
        time, wave = read_run(path, "pulse")["pulse_waves"]
        current, resistance = fuse_current(wave)
        micro = time * 1e6
        axes[0].plot(micro, wave["vpp"] - wave["gate"], color=f"C{color}", label=label(conditions))
        axes[1].plot(micro, current * 1e3, color=f"C{color}")
        axes[2].semilogy(micro, resistance, color=f"C{color}")
        read.append(path)
    axes[0].set_ylabel("switch VGS (V)")
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].set_ylabel("fuse (mA)")
    axes[2].set_ylabel("fuse (ohm)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    finish(figure, png, "Program pulse on column 7, 100 ohm fuse", "tt")
    return read


def plot_read(runs, png, vdd):
    chosen = [(path, conditions) for path, conditions in bench_runs(run_folder(runs, "read", "tt"), "read", "tt")
              if conditions.get("vdd") == vdd]
    if len(chosen) != 1:
        raise MeasureError(f"{len(chosen)} read runs at tt with VDD {vdd} V, expected one")
    path = chosen[0][0]
    time, wave = read_run(path, "read")["read_present"]
    nano = time * 1e9
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    axes[0].plot(nano, wave["rden"], label="rden")
    axes[0].plot(nano, wave["strobe"], label="strobe")
    for bit in range(8):
        axes[1].plot(nano, wave[f"q{bit}"], label=f"q{bit}")
    axes[2].plot(nano, wave["fz0"], label="FZ0 (intact, 300 ohm)")
    axes[2].plot(nano, wave["fz7"], label="FZ7 (blown, 5 kohm)")
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].legend(fontsize=6, ncol=4, loc="center left")
    axes[2].legend(fontsize=7, loc="upper left")
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    finish(figure, png, f"Read of 10110010 while asleep, VDD {vdd} V, VPP 7.0 V", "tt")
    return [path]


def write_list(runs, values, values_run, revision, command, path):
    """The generated list of plots with the runs and commands that made them."""
    lines = [
        f".. generated by make datasheet-plots (tools/plot_datasheet.py list) at revision {revision}",
        "",
        "Datasheet plots",
        "===============",
        "",
        f"Every plot was made by ``make datasheet-plots`` at revision {revision}. Each bench ran as",
        f"``{command}``,",
        "with BENCH and CORNER filled in. bias_gen and rail_reg ran as their extracted layouts (capacitance only)",
        "and every other block as its schematic, with estimated wire loads. No plot comes from the model.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Plot",
        "     - Contents",
        "     - Source",
    ]
    for name, bench, corners, about in PLOTS:
        image = IMAGES[name]
        if bench is None:
            read_mismatch(values)
            source = f"``python3 tools/plot_datasheet.py {name} {values} {image}``, values of {values_run}"
        else:
            for corner in corners:
                bench_runs(run_folder(runs, bench, corner), bench, corner)
            names = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
            source = f"{bench} at {names}, then ``python3 tools/plot_datasheet.py {name} {runs} {image}``"
        lines += [f"   * - {Path(image).name}", f"     - {about}", f"     - {source}"]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="plot", required=True)
    for name in ("drive", "wake", "pulse", "read"):
        command = commands.add_parser(name)
        command.add_argument("runs", help="folder holding one signoff sim --out folder per BENCH_CORNER")
        command.add_argument("png")
        if name == "read":
            command.add_argument("--vdd", default="1.62")
    command = commands.add_parser("mismatch")
    command.add_argument("values", help="spec/values.csv of a whole signoff run")
    command.add_argument("png")
    command = commands.add_parser("list")
    command.add_argument("runs")
    command.add_argument("--values", required=True)
    command.add_argument("--values-run", required=True, help="which whole run the values come from")
    command.add_argument("--revision", required=True)
    command.add_argument("--sim", required=True, help="the signoff sim command, with BENCH and CORNER")
    command.add_argument("--out", default="doc/plots.rst")
    args = parser.parse_args(argv)

    try:
        if args.plot == "list":
            write_list(args.runs, args.values, args.values_run, args.revision, args.sim, args.out)
            print(f"{args.out}: written")
            return 0
        if args.plot == "mismatch":
            read = plot_mismatch(args.values, args.png)
        elif args.plot == "read":
            read = plot_read(args.runs, args.png, args.vdd)
        else:
            read = {"drive": plot_drive, "wake": plot_wake, "pulse": plot_pulse}[args.plot](args.runs, args.png)
    except MeasureError as error:
        print(f"plot_datasheet {args.plot}: {error}", file=sys.stderr)
        return 1
    print(f"{args.png} from " + ", ".join(str(path) for path in read))
    return 0


if __name__ == "__main__":
    sys.exit(main())
