"""Write the datasheet's electrical table from the values of a whole signoff run."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}
CIRCUIT = "extracted core, schematic elsewhere"
HEADINGS = ("Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source")


class TableError(ValueError):
    pass


def read_rows(paths):
    """The [[spec]] rows of the configuration files, in file order."""
    rows = {}
    corners = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            for key in ("name", "figure", "about"):
                if key not in spec:
                    raise TableError(f"{path}: a [[spec]] row has no {key}")
            if spec["name"] in rows:
                raise TableError(f"{path}: row {spec['name']} is given twice")
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {spec['name']} has neither min nor max")
            rows[spec["name"]] = spec
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(str(path) for path in paths))
    if not corners:
        raise TableError("no [[corner]] in " + ", ".join(str(path) for path in paths))
    return rows, corners


def parse_where(where, corners):
    """Corner, sample number (None without one) and conditions of a values.csv where field."""
    words = where.split()
    if not words or words[0] not in corners:
        raise TableError(f"where {where!r} does not start with a corner")
    sample = None
    conditions = {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit() or sample is not None:
                raise TableError(f"where {where!r}: bad sample")
            sample = int(rest.pop(0))
        elif "=" in word and word.index("=") > 0:
            name, value = word.split("=", 1)
            conditions[name] = value
        else:
            raise TableError(f"where {where!r}: cannot read {word!r}")
    return words[0], sample, conditions


def read_values(path, rows, corners):
    """Measured values by row name, each a list of (corner, sample, value)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [word.strip() for word in header] != list(COLUMNS):
            raise TableError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        for fields in reader:
            place = f"{path}:{reader.line_num}"
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise TableError(f"{place}: {len(fields)} fields, expected {len(COLUMNS)}")
            name, where, text, unit, netlist = (field.strip() for field in fields)
            if name not in rows:
                raise TableError(f"{place}: row {name!r} is in no configuration")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{place}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{place}: value {text!r}")
            if unit != rows[name].get("unit", ""):
                raise TableError(f"{place}: unit {unit!r}, row {name} is in {rows[name].get('unit', '')!r}")
            if not netlist:
                raise TableError(f"{place}: no netlist")
            try:
                corner, sample, _ = parse_where(where, corners)
            except TableError as error:
                raise TableError(f"{place}: {error}") from None
            values.setdefault(name, []).append((corner, sample, value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def number(value):
    return f"{value:.6g}"


def span(low, high):
    low, high = number(low), number(high)
    return low if low == high else f"{low} to {high}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])}"
    else:
        text = f"at most {number(spec['max'])}"
    return text + " (stretch)" if spec.get("stretch") else text


def source(spec):
    return SOURCES.get(spec["figure"].split(".", 1)[0], CIRCUIT)


def table_lines(rows, values):
    """One list of cells per row, in the order of the configuration."""
    lines = []
    for name, spec in rows.items():
        measured = values.get(name)
        if measured:
            every = [value for _, _, value in measured]
            typical = [value for corner, sample, value in measured if corner == "tt" and sample is None]
            low, high = number(min(every)), number(max(every))
            middle = span(min(typical), max(typical)) if typical else ""
        else:
            low = middle = high = "not measured"
        lines.append([name, spec["about"], low, middle, high, spec.get("unit", ""), limit_text(spec), source(spec)])
    return lines


def write_table(lines, command, path):
    text = [
        f".. generated by {command}",
        "",
        "Min and Max are taken over the corners, the row's own conditions and its mismatch samples. Typ is the value",
        "at tt without mismatch, or the span of the values at tt where the row runs at more than one condition.",
        "The extracted core is bias_gen and rail_reg as extracted layouts (capacitance only), with every other",
        "block as its schematic.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [list(HEADINGS)] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("--run", required=True, help="which run the values come from, as the table's first line names it")
    parser.add_argument("--limits", default="signoff/snapfuse.limits.toml")
    parser.add_argument("--config", default="signoff/snapfuse.toml")
    parser.add_argument("--out", default="doc/electrical.rst")
    args = parser.parse_args(argv)

    try:
        rows, corners = read_rows([args.limits, args.config])
        values = read_values(args.values, rows, corners)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    command = f'python3 tools/datasheet_table.py {args.values} --run "{args.run}"'
    write_table(table_lines(rows, values), command, args.out)
    missing = [name for name in rows if name not in values]
    print(f"{args.out}: {len(rows) - len(missing)} rows measured, not measured: {', '.join(missing) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
