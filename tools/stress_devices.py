"""Device list of the bench rig for the stress checks, and the ngspice lines that the benches include.

The benches probe nets, never device names, since an extracted block keeps the net names of its
schematic and renumbers its devices.
"""
import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

# kit devices by class, and terminal names
THICK_MOS = {"sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"}
CORE_MOS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
MIM = {"sky130_fd_pr__cap_mim_m3_1"}
POLY = {"sky130_fd_pr__res_high_po"}
TERMINALS = {"thick_mos": "dgsb", "core_mos": "dgsb", "mim": "ab", "poly": "abw"}

# figures and ratings
# a thick-oxide gate is rated in the sense that turns the device on, towards either diffusion,
# since source and drain swap with the bias (vgs_hv_max). vgsb_hv_max rates it towards the drawn
# source in either sense, and towards the body in the sense that accumulates the channel (a PMOS
# gate above its well, an NMOS gate below its body), where the whole gate area carries it; in the
# other sense the channel inverts and takes the potential of a diffusion. The off sense towards
# the drain is the extended drain's edge, which the drain rating covers.
CORE_PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
CHECKS = [
    ("vgs_hv_max", "thick_mos", 5.5),
    ("vgsb_hv_max", "thick_mos", 5.5),
    ("vds_hv_max", "thick_mos", 10.5),
    ("v_lv_max", "core_mos", 1.98),
    ("v_mim_max", "mim", 5.0),
]


def terminal_pairs(figure, model):
    """(first, second, signed) for each voltage that the figure takes from one device."""
    if figure == "vgs_hv_max":
        if "pfet" in model:
            return [("s", "g", True), ("d", "g", True)]
        return [("g", "s", True), ("g", "d", True)]
    if figure == "vgsb_hv_max":
        if "pfet" in model:
            return [("g", "s", False), ("g", "b", True)]
        return [("g", "s", False), ("b", "g", True)]
    if figure == "vds_hv_max":
        return [("d", "s", False)]
    if figure == "v_lv_max":
        return [(first, second, False) for first, second in CORE_PAIRS]
    return [("a", "b", False)]


# plain elements: how many nets they take
ELEMENTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2}

Device = namedtuple("Device", "kind name model nets")
Subcircuit = namedtuple("Subcircuit", "ports lines")


class StressError(ValueError):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments dropped and case folded."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return [(f"{path}:{number}", text.lower()) for number, text in joined]


def words(text):
    """Words of a line, with quoted and braced expressions kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+", text)


def read_subcircuits(paths):
    """Every .subckt in the files, by name; control sections and top-level lines are skipped."""
    found = {}
    current = None
    for path in paths:
        control = False
        for where, text in logical_lines(path):
            word = words(text)
            head = word[0]
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            elif control:
                continue
            elif head == ".subckt":
                if current is not None:
                    raise StressError(f"{where}: .subckt inside .subckt {current[0]}")
                if len(word) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                ports = [w for w in word[2:] if "=" not in w]
                current = (word[1], Subcircuit(ports, []))
            elif head == ".ends":
                if current is None:
                    raise StressError(f"{where}: .ends without .subckt")
                name, body = current
                if name in found and found[name] != body:
                    raise StressError(f"{where}: {name} defined twice, differently")
                found[name] = body
                current = None
            elif current is not None and not head.startswith("."):
                current[1].lines.append((where, word))
        if current is not None:
            raise StressError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def classify(model):
    if model in THICK_MOS:
        return "thick_mos"
    if model in CORE_MOS:
        return "core_mos"
    if model in MIM:
        return "mim"
    if model in POLY:
        return "poly"
    return None


def flatten(subcircuits, top):
    """Every device under top, with nets named relative to it (ports as <port>)."""
    if top not in subcircuits:
        raise StressError(f"no .subckt {top}")
    devices = []

    def walk(name, prefix, nets, stack):
        if name in stack:
            raise StressError(f"{name} instantiates itself")
        body = subcircuits[name]

        def net(local):
            if local == "0":
                return "0"
            if local in nets:
                return nets[local]
            return prefix + local

        for where, word in body.lines:
            instance = prefix + word[0]
            letter = word[0][0]
            if letter == "x":
                plain = [w for w in word[1:] if "=" not in w]
                if len(plain) < 2:
                    raise StressError(f"{where}: {word[0]} has no nets or no subcircuit")
                model, actual = plain[-1], plain[:-1]
                kind = classify(model)
                if kind is not None:
                    if len(actual) != len(TERMINALS[kind]):
                        raise StressError(f"{where}: {model} takes {len(TERMINALS[kind])} nets, not {len(actual)}")
                    devices.append(Device(kind, instance, model, tuple(net(n) for n in actual)))
                elif model in subcircuits:
                    child = subcircuits[model]
                    if len(child.ports) != len(actual):
                        raise StressError(f"{where}: {model} has {len(child.ports)} ports, {word[0]} gives {len(actual)}")
                    walk(model, instance + ".", dict(zip(child.ports, (net(n) for n in actual))), stack + [name])
                else:
                    raise StressError(f"{where}: {model} is neither a kit device of a known class nor a known subcircuit")
            elif letter in ELEMENTS:
                count = ELEMENTS[letter]
                if len(word) < count + 1:
                    raise StressError(f"{where}: {word[0]} needs {count} nets")
                devices.append(Device("unrated", instance, letter, tuple(net(n) for n in word[1:count + 1])))
            else:
                raise StressError(f"{where}: element {word[0]} is of no known kind")

    walk(top, "", {port: f"<{port}>" for port in subcircuits[top].ports}, [])
    return devices


def under(devices, instance):
    """The devices inside one instance of the top, so the rig's own drivers and loads stay out."""
    inside = [device for device in devices if device.name.startswith(instance + ".")]
    if not inside:
        raise StressError(f"no device under {instance}")
    return inside


def write_list(ports, devices, path):
    lines = ["ports " + " ".join(ports), "# class device model nets"]
    for device in devices:
        lines.append(" ".join([device.kind, device.name, device.model, *device.nets]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_list(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    devices = []
    ports = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        word = line.split()
        if word[0] == "ports":
            if ports is not None or devices:
                raise StressError(f"{path}:{number}: the ports line must come once, first")
            ports = word[1:]
            continue
        if len(word) < 4:
            raise StressError(f"{path}:{number}: too few fields")
        kind, name, model, nets = word[0], word[1], word[2], tuple(word[3:])
        if kind != "unrated":
            if kind not in TERMINALS:
                raise StressError(f"{path}:{number}: unknown class {kind}")
            if len(nets) != len(TERMINALS[kind]):
                raise StressError(f"{path}:{number}: {kind} needs {len(TERMINALS[kind])} nets")
        for net in nets:
            if net.startswith("<") and net[1:-1] not in (ports or []):
                raise StressError(f"{path}:{number}: {net} is not a port")
        devices.append(Device(kind, name, model, nets))
    if ports is None:
        raise StressError(f"{path}: no ports line")
    for figure, kind, _ in CHECKS:
        if not any(device.kind == kind for device in devices):
            raise StressError(f"{path}: no {kind} device, so {figure} would check nothing")
    return ports, devices


def rig_instances(deck, rig="rig"):
    """(instance, port nets) for every instance of the rig at the top of a deck."""
    found = []
    control = False
    for where, text in logical_lines(deck):
        word = words(text)
        if word[0] == ".control":
            control = True
        elif word[0] == ".endc":
            control = False
        elif not control and word[0].startswith("x"):
            plain = [w for w in word[1:] if "=" not in w]
            if plain and plain[-1] == rig:
                found.append((word[0], plain[:-1]))
    if not found:
        raise StressError(f"{deck}: no instance of {rig}")
    return found


def bench_pairs(devices, ports, instances):
    """For each figure, the net pairs to check, each with the devices that span it."""
    pairs = {figure: {} for figure, _, _ in CHECKS}
    for instance, actual in instances:
        if len(actual) != len(ports):
            raise StressError(f"{instance} gives {len(actual)} nets, the rig has {len(ports)} ports")
        bound = dict(zip(ports, actual))

        def vector(net):
            if net == "0":
                return "0"
            if net.startswith("<"):
                return bound[net[1:-1]]
            return f"{instance}.{net}"

        for device in devices:
            for figure, kind, _ in CHECKS:
                if device.kind != kind:
                    continue
                nets = dict(zip(TERMINALS[kind], (vector(n) for n in device.nets)))
                for first, second, signed in terminal_pairs(figure, device.model):
                    a, b = nets[first], nets[second]
                    if a == b:
                        continue
                    key = (a, b, signed) if signed or a < b else (b, a, signed)
                    pairs[figure].setdefault(key, []).append(f"{instance}.{device.name} {first}{second}")
    return pairs


def difference(a, b):
    if a == "0":
        return f"-v({b})"
    if b == "0":
        return f"v({a})"
    return f"v({a}) - v({b})"


def control_lines(pairs):
    """The save and init lines, and the lines that fold one run into the worst figures."""
    nets = sorted({net for table in pairs.values() for key in table for net in key[:2]} - {"0"})
    save = ["* nets of the stress list"]
    for start in range(0, len(nets), 8):
        save.append("save " + " ".join(nets[start:start + 8]))
    for figure, _, _ in CHECKS:
        save.append(f"let {figure} = -1")
        save.append(f'set {figure}_at = "nowhere"')

    update = ["* worst stress of this run, by net pair"]
    for figure, _, _ in CHECKS:
        for (a, b, signed), spans in sorted(pairs[figure].items()):
            label = spans[0] if len(spans) == 1 else f"{spans[0]} and {len(spans) - 1} more"
            wave = difference(a, b) if signed else f"abs({difference(a, b)})"
            between = f"{a} above {b}" if signed else f"{a} to {b}"
            update += [
                f"let stress_wave = {wave}",
                "let stress_peak = vecmax(stress_wave)",
                f"if stress_peak > {figure}",
                f"  let {figure} = stress_peak",
                "  let stress_us = 1e6 * vecmin(time + 1 * (stress_wave lt stress_peak))",
                f'  set {figure}_at = "{between} at $&stress_us us, {label}"',
                "end",
            ]
    return save, update


def report_lines():
    lines = ["* worst stress by class"]
    for figure, _, rating in CHECKS:
        lines.append(f'echo "{figure} = $&{figure}"')
        lines.append(f'echo "{figure} (rating {rating} V) between ${figure}_at"')
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    command = parser.add_subparsers(dest="command", required=True)
    listing = command.add_parser("list", help="flatten the rig into the device list")
    listing.add_argument("--top", default="rig")
    listing.add_argument("--under", help="keep only the devices of this instance of the top")
    listing.add_argument("--out", required=True)
    listing.add_argument("netlists", nargs="+")
    bench = command.add_parser("bench", help="control lines for one bench deck")
    bench.add_argument("--list", required=True)
    bench.add_argument("--rig", default="rig", help="the rig's subcircuit name")
    bench.add_argument("--out", required=True, help="prefix of the files written")
    bench.add_argument("deck")
    report = command.add_parser("report", help="the lines that print the figures")
    report.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "list":
            subcircuits = read_subcircuits(args.netlists)
            devices = flatten(subcircuits, args.top)
            if args.under:
                devices = under(devices, args.under)
            write_list(subcircuits[args.top].ports, devices, args.out)
            read_list(args.out)
        elif args.command == "bench":
            ports, devices = read_list(args.list)
            save, update = control_lines(bench_pairs(devices, ports, rig_instances(args.deck, args.rig)))
            Path(args.out + "_save.ctl").write_text("\n".join(save) + "\n")
            Path(args.out + "_max.ctl").write_text("\n".join(update) + "\n")
        else:
            Path(args.out).write_text("\n".join(report_lines()) + "\n")
    except (StressError, KeyError) as error:
        print(f"stress_devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
