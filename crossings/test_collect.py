import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import collect  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
VALUES = "row,where,value,unit,netlist\n"


def make_run(folder, table_rows, value_rows):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join(line + "\n" for line in table_rows))
    (spec / "values.csv").write_text(VALUES + "".join(line + "\n" for line in value_rows))
    return folder


def drive_run(tmp_path, low_status="met", high_status="met on the schematic"):
    return make_run(tmp_path / "run", [
        f"| Gate drive, lowest | at least 4.365 | 4.401 | V | x temp=125 | 4.401 | 4.47 | {low_status} |",
        f"| Gate drive, highest | at most 4.635 | 4.52 | V | x temp=-40 | 4.49 | 4.52 | {high_status} |",
    ], [
        "drive_low,x temp=-40,4.47,V,layout",
        "drive_low,x temp=125,4.401,V,layout",
        "drive_high,x temp=-40,4.52,V,schematic",
        "drive_high,x temp=125,4.49,V,schematic",
    ])


def test_rows_keep_their_names_order_and_netlists(tmp_path):
    rows = collect.check_run(drive_run(tmp_path), 0)
    assert [row["name"] for row in rows] == ["drive_low", "drive_high"]
    assert [row["netlist"] for row in rows] == ["extracted", "schematic"]
    assert rows[0]["Where"] == "x temp=125" and rows[1]["Worst"] == "4.52"


def test_missed_row_is_a_result(tmp_path):
    rows = collect.check_run(drive_run(tmp_path, low_status="missed"), 1)
    assert [collect.verdict(row["Status"]) for row in rows] == ["missed", "met"]


@pytest.mark.parametrize("status, rc", [
    ("not measured", 1),
    ("met", 1),
    ("missed", 0),
    ("met", 2),
])
def test_run_errors(tmp_path, status, rc):
    with pytest.raises(collect.RunError):
        collect.check_run(drive_run(tmp_path, low_status=status), rc)


def test_stretch_miss_may_exit_zero(tmp_path):
    rows = collect.check_run(drive_run(tmp_path, high_status="missed (stretch)"), 0)
    assert rows[1]["Status"] == "missed (stretch)"


def test_worst_must_be_a_value_of_its_row(tmp_path):
    folder = make_run(tmp_path / "run", [
        "| Gate drive, lowest | at least 4.365 | 4.401 | V | x temp=125 | 4.401 | 4.47 | met |",
    ], ["drive_low,x temp=125,4.47,V,layout"])
    with pytest.raises(collect.RunError):
        collect.check_run(folder, 0)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(collect.RunError):
        collect.check_run(tmp_path / "absent", 0)
    folder = drive_run(tmp_path)
    (folder / "spec" / "values.csv").write_text(VALUES + "drive_low,x temp=125,four,V,layout\n")
    with pytest.raises(collect.RunError):
        collect.check_run(folder, 0)
    (folder / "spec" / "table.md").write_text("Row Limit Worst\n")
    with pytest.raises(collect.RunError):
        collect.check_run(folder, 0)


def test_table_lists_an_unfinished_run_and_fails(tmp_path):
    drive_run(tmp_path / "snapfuse" / "drive")
    (tmp_path / "snapfuse" / "drive" / "run").rename(tmp_path / "snapfuse" / "drive" / "ss_rc_low")
    (tmp_path / "stamps").mkdir()
    (tmp_path / "stamps" / "snapfuse.drive.ss_rc_low.rc").write_text("0\n")
    rst, md = tmp_path / "table.rst", tmp_path / "table.md"
    code = collect.main(["table", str(tmp_path), "snapfuse.drive.ss_rc_low", "snapfuse.read.sf_hot",
                         "--rst", str(rst), "--md", str(md)])
    assert code == 1
    text = md.read_text()
    assert "| drive | ss_rc_low | drive_low | at least 4.365 | 4.401 |" in text
    assert "| read | sf_hot | run error |" in text
    assert "run error" in rst.read_text()
