"""The power_on bench's release measurement, run by ngspice on stand-ins for power_on with known answers."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "power_on.sp").read_text()

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run(tmp_path, subckt):
    """Run the bench with a behavioural power_on; return its printed figures by name."""
    # the supply parameter that signoff gives every deck, at 1.8 V
    deck = DECK.replace("\n.end\n", "\n.param vdd=1.8\n" + subckt + "\n.end\n")
    assert deck != DECK, "the bench does not end in .end"
    (tmp_path / "power_on.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "power_on.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        figures[name] = float(value)
    return result, figures


# the VL clamp that loads en in the bench, as a plain resistor
CLAMP = """.subckt vl_clamp VL VSS en
rfeed en VSS 400k
.ends"""


def stand_in(en, late):
    return CLAMP + f"""
.subckt power_on VDD VSS pd en awake_late
rdet det VSS 1k
bdet det VSS v = 0.5 * v(VDD)
ben en VSS v = {en}
blate awake_late VSS v = {late}
.ends"""


def test_release_voltages_of_each_output(tmp_path):
    # en released at 1.234 V and the footer's enable at 1.300 V: the two outputs are not swapped
    result, figures = run(tmp_path, stand_in("v(VDD) * (v(VDD) > 1.2343)", "v(VDD) * (v(VDD) > 1.3004)"))
    assert result.returncode == 0, result.stderr
    assert figures["v_release_en"] == pytest.approx(1.2345, abs=1e-3)
    assert figures["v_release_awake_late"] == pytest.approx(1.3005, abs=1e-3)
    # det is half of VDD in the stand-in
    assert figures["det_at_vmin"] == pytest.approx(0.81, abs=1e-3)


def test_delay_from_the_release_voltage(tmp_path):
    # released at 1.2343 V, but not before 2.5 us in the transient: VDD passes 1.2343 V at 1.68572 us
    en = "v(VDD) * (v(VDD) > 1.2343) * ((time == 0) + (time > 2.5u))"
    result, figures = run(tmp_path, stand_in(en, "v(VDD) * (v(VDD) > 1.3004)"))
    assert result.returncode == 0, result.stderr
    assert figures["v_release_en"] == pytest.approx(1.2345, abs=1e-3)
    assert figures["en_delay_us"] == pytest.approx(2.5 - 1.68572, abs=0.01)


def test_a_glitch_at_low_supply_is_not_the_release(tmp_path):
    # undefined logic high between 0.2 and 0.3 V, then released at 1.4 V
    en = "v(VDD) * ((v(VDD) > 0.2) * (v(VDD) < 0.3) + (v(VDD) > 1.4003))"
    result, figures = run(tmp_path, stand_in(en, en))
    assert result.returncode == 0, result.stderr
    assert figures["v_release_en"] == pytest.approx(1.4005, abs=1e-3)


def test_never_released_prints_99(tmp_path):
    result, figures = run(tmp_path, stand_in("0", "v(VDD) * (v(VDD) > 1.0004)"))
    assert result.returncode == 0, result.stderr
    assert figures["v_release_en"] == 99
    assert figures["en_delay_us"] == 99
    assert figures["v_release_awake_late"] == pytest.approx(1.0005, abs=1e-3)


def test_missing_output_reads_as_never_released(tmp_path):
    # a stand-in that leaves en undriven: the bench's loads hold it at VSS, so the release reads 99 V, which
    # misses the power_on_release row
    subckt = CLAMP + """
.subckt power_on VDD VSS pd en awake_late
rdet det VSS 1k
blate awake_late VSS v = v(VDD) * (v(VDD) > 1.1003)
.ends"""
    result, figures = run(tmp_path, subckt)
    assert result.returncode == 0, result.stderr
    assert figures["v_release_en"] == 99
    assert figures["en_delay_us"] == 99
    # the output that is there is still measured
    assert figures["v_release_awake_late"] == pytest.approx(1.1005, abs=1e-3)
