import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from plot_datasheet import bench_runs, fuse_current, main, read_mismatch, read_run, run_folder  # noqa: E402
from snapfuse_measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
RUNS = CASES / "runs"


def test_runs_and_their_conditions():
    runs = bench_runs(run_folder(RUNS, "pulse", "tt"), "pulse", "tt")
    assert [(path.name, conditions) for path, conditions in runs] == [
        ("tt_vpp_5.5", {"vpp": "5.5"}), ("tt_vpp_9.0", {"vpp": "9.0"})]
    runs = bench_runs(run_folder(RUNS, "drive", "ss_hot"), "drive", "ss_hot")
    assert [conditions for _, conditions in runs] == [{"temp": "-40"}]


def test_missing_runs_fail():
    with pytest.raises(MeasureError):
        bench_runs(run_folder(RUNS, "pulse", "ff_hot"), "pulse", "ff_hot")
    with pytest.raises(MeasureError):
        bench_runs(run_folder(RUNS, "drive", "ss_hot"), "drive", "ss")
    path, _ = bench_runs(run_folder(RUNS, "drive", "ss_hot"), "drive", "ss_hot")[0]
    with pytest.raises(MeasureError, match="drive_program"):
        read_run(path, "drive")


def test_fuse_current_and_resistance():
    path, _ = bench_runs(run_folder(RUNS, "pulse", "tt"), "pulse", "tt")[0]
    time, wave = read_run(path, "pulse")["pulse_waves"]
    current, resistance = fuse_current(wave)
    assert time[1] == pytest.approx(2e-6)
    assert wave["vpp"][1] - wave["gate"][1] == pytest.approx(4.48)
    assert current[1:] == pytest.approx([26e-3, 0.5e-3])
    assert resistance[1:] == pytest.approx([100.0, 10000.0])
    assert np.isnan(resistance[0])


def test_mismatch_values():
    low, high, samples = read_mismatch(CASES / "mismatch.csv")
    assert list(low) == [4.481, 4.479, 4.502]
    assert list(high) == [4.533, 4.511]
    assert samples == 2


@pytest.mark.parametrize("text", [
    "row,where\ndrive_low_mismatch,tt sample 1\n",
    "row,where,value\ndrive_low_mismatch,tt temp=-40 sample 1,4.4o\ndrive_high_mismatch,tt sample 1,4.5\n",
    "row,where,value\ndrive_low_mismatch,tt temp=-40,4.48\ndrive_high_mismatch,tt sample 1,4.5\n",
    "row,where,value\ndrive_low_mismatch,ss_hot sample 1,4.48\ndrive_high_mismatch,tt sample 1,4.5\n",
    "row,where,value\ndrive_low_mismatch,tt sample 1,4.48\n",
])
def test_bad_mismatch_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_mismatch(path)


def test_plot_is_written_and_a_missing_file_fails(tmp_path):
    png = tmp_path / "pulse.png"
    assert main(["pulse", str(RUNS), str(png)]) == 0
    assert png.stat().st_size > 10000
    assert main(["mismatch", str(tmp_path / "none.csv"), str(tmp_path / "mismatch.png")]) == 1
    assert main(["drive", str(RUNS), str(tmp_path / "drive.png")]) == 1


def test_list_fails_without_its_runs(tmp_path):
    out = tmp_path / "plots.rst"
    argv = ["list", str(RUNS), "--values", str(CASES / "mismatch.csv"), "--values-run", "case",
            "--revision", "abc1234", "--sim", "signoff sim BENCH CORNER", "--out", str(out)]
    assert main(argv) == 1
    assert not out.exists()
