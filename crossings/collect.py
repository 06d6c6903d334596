#!/usr/bin/env python3
"""usage: collect.py status OUT RC
       collect.py table ROOT CONFIG.BENCH.CORNER ... --rst FILE --md FILE
"""

import csv
import math
import sys
from pathlib import Path

NETLIST_NAMES = {"schematic": "schematic", "layout": "extracted"}


class RunError(Exception):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if len(lines) < 2 or split_row(lines[0]) != header or set(lines[1]) - set("|- "):
        raise RunError(f"{path} has no table header")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(header):
            raise RunError(f"{path}: cannot read line '{line}'")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise RunError(f"{path} holds no row")
    return rows


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path} has no values header")
        values = []
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: cannot read value '{record['value']}' of {record['row']}")
            if record["netlist"] not in NETLIST_NAMES:
                raise RunError(f"{path}: unknown netlist '{record['netlist']}'")
            values.append({**record, "value": value})
    return values


def verdict(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return None


# a missed row is a result of the run, anything else is an error
def check_run(out, rc):
    out = Path(out)
    if rc not in (0, 1):
        raise RunError(f"signoff sim exited {rc}")
    rows = read_table(out / "spec" / "table.md")
    verdicts = [verdict(row["Status"]) for row in rows]
    for row, result in zip(rows, verdicts):
        if result is None:
            raise RunError(f"row '{row['Row']}' is {row['Status'] or 'without a verdict'}")
    # a stretch row gates nothing, so its miss need not set the exit status
    binding = [result for row, result in zip(rows, verdicts) if "(stretch)" not in row["Status"]]
    if rc == 1 and "missed" not in verdicts:
        raise RunError("signoff sim exited 1 with every row met")
    if rc == 0 and "missed" in binding:
        raise RunError("signoff sim exited 0 with a row missed")
    return join(rows, read_values(out / "spec" / "values.csv"), out)


def join(rows, values, out):
    names = []
    for record in values:
        if record["row"] not in names:
            names.append(record["row"])
    if len(names) != len(rows):
        raise RunError(f"{out}: {len(rows)} rows in table.md but {len(names)} in values.csv")
    joined = []
    for name, row in zip(names, rows):
        try:
            worst = float(row["Worst"])
        except ValueError:
            raise RunError(f"{out}: row '{row['Row']}' has no worst value")
        matches = [record for record in values
                   if record["row"] == name and record["where"] == row["Where"]
                   and math.isclose(record["value"], worst, rel_tol=1e-4, abs_tol=1e-12)]
        if not matches:
            raise RunError(f"{out}: the worst of '{row['Row']}' is not a value of {name}")
        joined.append({**row, "name": name, "netlist": NETLIST_NAMES[matches[0]["netlist"]]})
    return joined


def collect(root, runs):
    lines, errors = [], []
    for run in runs:
        parts = run.split(".")
        if len(parts) != 3:
            raise SystemExit(f"cannot read run name '{run}'")
        config, bench, corner = parts
        out = Path(root) / config / bench / corner
        stamp = Path(root) / "stamps" / f"{run}.rc"
        try:
            if not stamp.is_file():
                raise RunError("the run did not finish")
            rows = check_run(out, int(stamp.read_text().strip()))
        except (RunError, ValueError) as error:
            errors.append(f"{run}: {error}")
            lines.append({"bench": bench, "corner": corner, "name": "", "Row": "run error",
                          "Limit": "", "Worst": "", "Unit": "", "Where": "", "netlist": "",
                          "Status": str(error)})
            continue
        for row in rows:
            lines.append({"bench": bench, "corner": corner, **row})
    return lines, errors


def write_rst(lines, path):
    columns = [("Bench", "bench"), ("Corner", "corner"), ("Row", "name"), ("Limit", "Limit"),
               ("Worst", "Worst"), ("Unit", "Unit"), ("Where", "Where"), ("Netlist", "netlist"),
               ("Status", "Status")]
    text = [".. list-table::", "   :header-rows: 1", ""]
    text.append("   * - " + "\n     - ".join(title for title, _ in columns))
    for line in lines:
        cells = [line[key] or "-" for _, key in columns]
        if not line["name"]:
            cells[2] = "run error"
        text.append("   * - " + "\n     - ".join(cells))
    Path(path).write_text("\n".join(text) + "\n")


def write_md(lines, path):
    text = ["| Bench | Corner | Row | Limit | Worst | Unit | Where | Netlist | Status |",
            "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [line["bench"], line["corner"], line["name"] or "run error", line["Limit"],
                 line["Worst"], line["Unit"], line["Where"], line["netlist"], line["Status"]]
        text.append("| " + " | ".join(cells) + " |")
    Path(path).write_text("\n".join(text) + "\n")


def main(argv):
    if len(argv) == 3 and argv[0] == "status":
        try:
            check_run(argv[1], int(argv[2]))
        except (RunError, ValueError) as error:
            print(f"{argv[1]}: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) >= 7 and argv[0] == "table" and argv[-4] == "--rst" and argv[-2] == "--md":
        lines, errors = collect(argv[1], argv[2:-4])
        write_rst(lines, argv[-3])
        write_md(lines, argv[-1])
        missed = sum(1 for line in lines if line["name"] and verdict(line["Status"]) == "missed")
        print(f"{len(lines) - len(errors)} rows from {len(argv[2:-4]) - len(errors)} runs, {missed} missed")
        for error in errors:
            print(f"CROSSING RUN ERROR {error}", file=sys.stderr)
        return 1 if errors else 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
