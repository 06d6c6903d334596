import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stability_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import stability_post  # noqa: E402

FREQ = np.logspace(1, 9, 401)


def two_pole(gain, pole1, pole2):
    s = 1j * FREQ / 1.0
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(gain, pole1, pole2):
    unity = np.sqrt(((pole1**2 + pole2**2) ** 2 / 4 + (gain**2 - 1) * pole1**2 * pole2**2) ** 0.5
                    - (pole1**2 + pole2**2) / 2)
    return 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2)), unity


def rhp_pole(gain, pole1, pole2):
    s = 1j * FREQ / 1.0
    return -gain / ((1 - s / pole1) * (1 + s / pole2))


def write_probe(folder, name, loop, share=0.3):
    """Probe files as the deck writes them; share splits 1 / (1 + T) between V1 and I2."""
    closed = 1 / (1 + loop)
    v1 = share * closed
    branch = -(1 - share) * closed
    junk = 0.1 * closed
    for suffix, voltage, current in (("v", v1, junk), ("i", junk, branch)):
        table = np.column_stack([FREQ, voltage.real, voltage.imag, current.real, current.imag])
        header = "frequency v(probe) v(probe) i(probe) i(probe)"
        np.savetxt(folder / f"{name}_{suffix}.txt", table, header=header, comments="")


def ringing(damping, sign=1.0, excursion=0.05, final=4.5):
    """A load-step response: a damped sine of natural frequency 1 MHz from the step at STEP_ON."""
    time = np.linspace(0, 7e-6, 2801)
    omega = 2 * np.pi * 1e6
    damped = omega * np.sqrt(1 - damping**2)
    after = np.clip(time - stability_post.STEP_ON, 0, None)
    shape = np.exp(-damping * omega * after) * np.sin(damped * after)
    peak = np.abs(shape).max()
    return time, final + sign * excursion * shape / peak


def write_step(folder, state, response):
    time, value = response
    np.savetxt(folder / f"step_{state}.txt", np.column_stack([time, value]), header="time drive", comments="")


def write_all(folder, margins, steps=None):
    for state in stability_post.RAIL_STATES:
        write_probe(folder, f"rail_{state}", two_pole(1e4, 1e2, margins.get(state, 1e7)))
    write_probe(folder, "bias", two_pole(1e3, 1e3, 3e6))
    for state in stability_post.STEP_STATES:
        write_step(folder, state, ringing((steps or {}).get(state, 0.7)))


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_two_pole_margin(tmp_path):
    write_probe(tmp_path, "loop", two_pole(1e3, 1e3, 1e6))
    pm, unity = stability_post.margin(tmp_path, "loop")
    expected_pm, expected_unity = two_pole_margin(1e3, 1e3, 1e6)
    assert expected_pm == pytest.approx(51.9, abs=0.05)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_right_half_plane_pole_fails(tmp_path):
    write_all(tmp_path, {})
    write_probe(tmp_path, "rail_switch", rhp_pole(300, 1e4, 1e7))
    code, figures = run(tmp_path)
    assert code != 0
    assert "rail_pm_deg" not in figures


@pytest.mark.parametrize("low", ["idle", "heavy"])
def test_worst_state_picked(tmp_path, low):
    high = "heavy" if low == "idle" else "idle"
    write_all(tmp_path, {low: 2e6, high: 5e7})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rail_pm_deg"] == pytest.approx(figures[f"rail_{low}_pm_deg"])
    assert figures[f"rail_{low}_pm_deg"] < figures[f"rail_{high}_pm_deg"] - 10
    assert figures["bias_pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e3, 3e6)[0], abs=0.3)


def test_missing_file_fails(tmp_path):
    write_all(tmp_path, {})
    (tmp_path / "rail_switch_i.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert "rail_pm_deg" not in figures


def test_garbled_file_fails(tmp_path):
    write_all(tmp_path, {})
    (tmp_path / "bias_v.txt").write_text("1e3 0.5 nonsense\n2e3\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert "bias_pm_deg" not in figures


def test_positive_feedback_fails(tmp_path):
    write_all(tmp_path, {})
    write_probe(tmp_path, "rail_light", -two_pole(1e4, 1e2, 1e7))
    code, _ = run(tmp_path)
    assert code != 0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_overshoot_of_a_known_damping(sign):
    damping = 0.42
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))
    assert expected == pytest.approx(23.3, abs=0.2)
    time, value = ringing(damping, sign)
    pct, excursion = stability_post.step_overshoot(time, value, stability_post.STEP_ON, stability_post.STEP_OFF)
    assert pct == pytest.approx(expected, abs=0.5)
    assert excursion == pytest.approx(0.05, rel=0.01)


def test_overdamped_step_has_no_overshoot():
    time = np.linspace(0, 7e-6, 2801)
    value = 4.5 - 0.05 * np.exp(-np.clip(time - 2e-6, 0, None) / 0.3e-6) * (time >= 2e-6)
    pct, excursion = stability_post.step_overshoot(time, value, 2e-6, 6e-6)
    assert pct == pytest.approx(0, abs=0.01)
    assert excursion == pytest.approx(0.05, rel=0.01)


@pytest.mark.parametrize("ringing_state", ["idle", "program"])
def test_worst_step_picked(tmp_path, ringing_state):
    calm = "program" if ringing_state == "idle" else "idle"
    write_all(tmp_path, {}, {ringing_state: 0.3, calm: 0.6})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rail_step_overshoot_pct"] == figures[f"rail_step_{ringing_state}_overshoot_pct"]
    assert figures[f"rail_step_{ringing_state}_overshoot_pct"] > figures[f"rail_step_{calm}_overshoot_pct"] + 20


def test_missing_step_fails(tmp_path):
    write_all(tmp_path, {})
    (tmp_path / "step_program.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert "rail_step_overshoot_pct" not in figures
