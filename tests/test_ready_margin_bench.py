"""The ready_margin bench's measurements, run by ngspice on a stand-in macro with known answers."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "ready_margin.sp").read_text()

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

RIG_PINS = ("vpp_src vdd vss pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7 VPP FB FZ0 FZ1 FZ2 FZ3 FZ4 FZ5 FZ6 FZ7 "
            "q0 q1 q2 q3 q4 q5 q6 q7 m0_in m1_in ready")


def stand_in(drive, ready, set_level="4.2", clear_level="4.05", with_set=True):
    """A rig whose macro holds VL and ready's taps at fixed drives below VPP and raises ready by an expression."""
    unused = [p for p in RIG_PINS.split() if p not in ("vpp_src", "vdd", "vss", "VPP", "ready")]
    loads = "\n".join(f"rload_{p} {p} vss 1meg" for p in unused)
    tap = f"bset vset VSS v = v(VPP) - {set_level}\n" if with_set else ""
    return f""".subckt rig {RIG_PINS}
rpad vpp_src VPP 1
{loads}
xdut VPP vdd vss ready macro
.ends
.subckt macro VPP VDD VSS ready
bvl vl VSS v = v(VPP) - {drive}
bready ready VSS v = v(VDD) * ({ready})
xready VPP VSS taps
.ends
.subckt taps VPP VSS
{tap}bclear vclear VSS v = v(VPP) - {clear_level}
rtaps VPP VSS 1meg
.ends
"""


def run(tmp_path, rig):
    """Run the bench on a stand-in rig, without the fuse model; return its printed figures by name."""
    deck = DECK.replace(".include benches/rig.spice\n", rig)
    assert deck != DECK, "the bench no longer includes the rig"
    deck = re.sub(r"^(\.model fuse_intact|nf\d) .*\n", "", deck, flags=re.M)
    # the parameters that signoff gives every deck
    deck = deck.replace("\n.end\n", "\n.param vdd=1.8\n.param vpp=9.0\n.end\n")
    (tmp_path / "ready_margin.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ready_margin.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        figures[name] = float(value)
    return result, figures


def test_levels_margin_and_ready_time(tmp_path):
    # drive 4.5 V, set level 4.2 V, clear level 4.05 V; ready rises 4.5 us after the 30 us release
    result, figures = run(tmp_path, stand_in("4.5", "time > 34.5u"))
    assert result.returncode == 0, result.stderr
    assert figures["vdrv_settled"] == pytest.approx(4.5, abs=1e-4)
    assert figures["set_level"] == pytest.approx(4.2, abs=1e-4)
    assert figures["clear_level"] == pytest.approx(4.05, abs=1e-4)
    assert figures["set_margin_mv"] == pytest.approx(300, abs=0.1)
    assert figures["t_ready_us"] == pytest.approx(4.5, abs=0.06)
    assert figures["vdrv_ready_min"] == pytest.approx(4.5, abs=1e-4)


def test_set_level_above_the_drive_is_a_negative_margin(tmp_path):
    result, figures = run(tmp_path, stand_in("4.4", "time > 31u", set_level="4.48"))
    assert result.returncode == 0, result.stderr
    assert figures["set_margin_mv"] == pytest.approx(-80, abs=0.1)
    assert figures["t_ready_us"] == pytest.approx(1.0, abs=0.06)


def test_ready_while_asleep_is_not_the_wake(tmp_path):
    # high from 5 to 10 us, asleep, then 7 us after the release
    result, figures = run(tmp_path, stand_in("4.5", "(time > 5u) * (time < 10u) + (time > 37u)"))
    assert result.returncode == 0, result.stderr
    assert figures["t_ready_us"] == pytest.approx(7.0, abs=0.06)


def test_ready_that_never_rises_prints_1000(tmp_path):
    result, figures = run(tmp_path, stand_in("4.5", "0"))
    assert result.returncode == 0, result.stderr
    assert figures["t_ready_us"] == 1000
    assert figures["vdrv_ready_min"] == 99


def test_ready_glitch_before_the_drive_is_up(tmp_path):
    # the drive is 0.2 V until 32 us and 4.5 V after; ready is high from 30.5 to 31 us and again from 34 us
    result, figures = run(tmp_path, stand_in("(0.2 + 4.3 * (time > 32u))", "(time > 30.5u) * (time < 31u) + (time > 34u)"))
    assert result.returncode == 0, result.stderr
    assert figures["t_ready_us"] == pytest.approx(0.5, abs=0.06)
    assert figures["vdrv_ready_min"] == pytest.approx(0.2, abs=1e-4)
    assert figures["vdrv_settled"] == pytest.approx(4.5, abs=1e-4)


def test_lowest_drive_while_ready_is_high(tmp_path):
    # ready from 33 us; the drive falls from 4.5 V to 4.1 V between 40 and 41 us, then returns at 45 us
    drive = "(4.5 - 0.4 * (time > 40u) * (time < 45u) * min(1, (time - 40u) / 1u))"
    result, figures = run(tmp_path, stand_in(drive, "time > 33u"))
    assert result.returncode == 0, result.stderr
    assert figures["vdrv_ready_min"] == pytest.approx(4.1, abs=2e-3)
    assert figures["t_ready_us"] == pytest.approx(3.0, abs=0.06)


def test_missing_set_tap_gives_no_margin(tmp_path):
    # a macro without the set tap: no level and no margin is printed, so the rows have no value and fail
    result, figures = run(tmp_path, stand_in("4.5", "time > 34.5u", with_set=False))
    assert "set_margin_mv" not in figures
    assert "set_level" not in figures
