import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from snapfuse_measure import MeasureError, first_crossing, read_wrdata, settling_time, worst  # noqa: E402


# triangle 0 -> 2 V over 0..2 us, back to 0 V at 4 us, sampled coarsely so that interpolation counts
TIME = np.array([0.0, 0.5, 1.3, 2.0, 2.7, 3.1, 4.0]) * 1e-6
TRIANGLE = np.array([0.0, 0.5, 1.3, 2.0, 1.3, 0.9, 0.0])


def test_rising_crossing_is_interpolated():
    assert first_crossing(TIME, TRIANGLE, 1.0, "rise") == pytest.approx(1.0e-6, rel=1e-9)


def test_falling_crossing_is_not_the_rising_one():
    assert first_crossing(TIME, TRIANGLE, 1.0, "fall") == pytest.approx(3.0e-6, rel=1e-9)


def test_crossing_after_a_start_time():
    # 1 MHz square wave in 10 ns samples, high from 0.5 us in each period
    step = np.arange(301)
    time = step * 10e-9
    square = np.where(step % 100 < 50, 0.0, 1.8)
    assert first_crossing(time, square, 0.9, "rise") == pytest.approx(0.495e-6, rel=1e-6)
    assert first_crossing(time, square, 0.9, "rise", after=0.6e-6) == pytest.approx(1.495e-6, rel=1e-6)
    assert first_crossing(time, square, 0.9, "fall", after=0.6e-6) == pytest.approx(0.995e-6, rel=1e-6)
    assert first_crossing(time, square, 0.9, "fall", after=1.0e-6) == pytest.approx(1.995e-6, rel=1e-6)


def test_start_inside_a_segment_keeps_only_the_later_part():
    with pytest.raises(MeasureError):
        first_crossing(TIME, TRIANGLE, 1.0, "rise", after=1.1e-6)
    assert first_crossing(TIME, TRIANGLE, 1.0, "rise", after=0.9e-6) == pytest.approx(1.0e-6)


def test_negative_threshold_and_sign():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, -2.0, 0.0])
    assert first_crossing(time, value, -1.0, "fall") == pytest.approx(0.5)
    assert first_crossing(time, value, -1.0, "rise") == pytest.approx(1.5)


def test_no_crossing_raises():
    with pytest.raises(MeasureError):
        first_crossing(TIME, TRIANGLE, 2.5, "rise")
    with pytest.raises(MeasureError):
        first_crossing(TIME, TRIANGLE, 1.0, "up")


def test_settling_of_a_first_order_step():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    value = 4.5 * (1 - np.exp(-time / tau))
    # within 1% of 4.5 V after tau ln(100) = 4.605 us
    assert settling_time(time, value, 0.01, final=4.5, relative=True) == pytest.approx(4.60517e-6, rel=1e-3)
    assert settling_time(time, value, 0.045, final=4.5) == pytest.approx(4.60517e-6, rel=1e-3)
    assert settling_time(time, value, 0.045, final=4.5, start=2e-6) == pytest.approx(2.60517e-6, rel=1e-3)


def test_settling_takes_the_last_entry_of_a_ringing_wave():
    time = np.linspace(0, 10e-6, 100001)
    value = 1.0 - np.exp(-time / 2e-6) * np.cos(2 * np.pi * time / 1e-6)
    settled = settling_time(time, value, 0.05, final=1.0)
    tail = time >= settled + 1e-9
    assert np.all(np.abs(value[tail] - 1.0) <= 0.05)
    assert abs(value[np.searchsorted(time, settled) - 1] - 1.0) > 0.049
    assert 5.0e-6 < settled < 6.0e-6


def test_settling_from_above_and_below_match():
    time = np.linspace(0, 10e-6, 10001)
    rising = 2.0 - np.exp(-time / 1e-6)
    falling = 2.0 + np.exp(-time / 1e-6)
    assert settling_time(time, rising, 0.01, final=2.0) == pytest.approx(settling_time(time, falling, 0.01, final=2.0))
    assert settling_time(time, rising, 0.01, final=2.0) == pytest.approx(4.60517e-6, rel=1e-3)


def test_settling_is_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert settling_time(time, np.array([0.0, 0.5, 0.95, 1.0]), 0.1, final=1.0) == pytest.approx(1 + 0.4 / 0.45)
    assert settling_time(time, np.array([2.0, 1.5, 1.05, 1.0]), 0.1, final=1.0) == pytest.approx(1 + 0.4 / 0.45)


def test_never_settled_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        settling_time(time, time, 0.01, final=0.5)


def test_worst_picks_either_order():
    assert worst({"tt": 4.52, "ss_cold": 4.41}, "min") == ("ss_cold", 4.41)
    assert worst({"ss_cold": 4.41, "tt": 4.52}, "min") == ("ss_cold", 4.41)
    assert worst({"tt": 4.52, "ff_hot": 4.61}, "max") == ("ff_hot", 4.61)
    assert worst({"ff_hot": 4.61, "tt": 4.52}, "max") == ("ff_hot", 4.61)
    assert worst({"a": -3.0, "b": -1.0}, "max") == ("b", -1.0)
    assert worst({"b": -1.0, "a": -3.0}, "min") == ("a", -3.0)


@pytest.mark.parametrize("results", [{}, {"tt": float("nan")}, {"tt": "4.5 V"}, {"tt": None}])
def test_worst_refuses_bad_input(results):
    with pytest.raises(MeasureError):
        worst(results, "min")


def test_worst_refuses_an_unknown_kind():
    with pytest.raises(MeasureError):
        worst({"tt": 1.0}, "mean")


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n 2e-9 1.75 -2.5\n")
    time, values = read_wrdata(path)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert values[:, 1].tolist() == [2.0, 2.5, -2.5]
    time, columns = read_wrdata(path, ["a", "b"])
    assert columns["a"].tolist() == [1.0, 1.5, 1.75]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "0 1\n",
        "0 1 2\n1e-9 1\n",
        "0 1\n1e-9 abc\n",
        "0 1\n1e-9 nan\n",
        "1e-9 1\n0 1\n",
        "0\n1e-9\n",
        "\x00\x01\x02 binary\n\x03\x04\n",
    ],
)
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_wrong_names(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, "0 1 2\n1 1 2\n"), ["a"])


def test_reads_what_ngspice_writes(tmp_path):
    (tmp_path / "rc.sp").write_text(
        "rc step\n"
        "vin in 0 pwl(0 0 1n 1)\n"
        "r1 in out 1k\n"
        "c1 out 0 1n\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10n 10u\n"
        "wrdata wave.txt v(in) v(out)\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    time, columns = read_wrdata(tmp_path / "wave.txt", ["in", "out"])
    # tau = 1 us: half way at tau ln 2 plus half the input edge
    assert first_crossing(time, columns["out"], 0.5, "rise") == pytest.approx(0.6936e-6, rel=2e-3)
    assert settling_time(time, columns["out"], 0.01, final=1.0) == pytest.approx(4.6057e-6, rel=2e-3)
