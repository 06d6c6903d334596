import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import stress_devices  # noqa: E402
from stress_devices import StressError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "stress"
RIG = [CASES / "blocks.spice", CASES / "rig.spice"]


def flat():
    return stress_devices.flatten(stress_devices.read_subcircuits(RIG), "rig")


def test_flatten_names_nets_from_the_top():
    devices = {device.name: device for device in flat()}
    assert devices["xswitch.xm1"] == ("thick_mos", "xswitch.xm1", "sky130_fd_pr__pfet_g5v0d10v5", ("fz", "<gate>", "<vpp>", "<vpp>"))
    assert devices["xisolate.xm1"].nets == ("fz", "<en>", "sense", "<vss>")
    assert devices["xlatch.xm1"].kind == "core_mos"
    assert devices["xlatch.xc1"].nets == ("sense", "xlatch.hold")
    assert devices["xlatch.xc2"].nets == ("xlatch.hold", "<vss>")
    assert devices["xswitch.xr1"].kind == "poly"
    assert devices["cfz"] == ("unrated", "cfz", "c", ("fz", "<vss>"))
    assert len(devices) == 8


def test_list_round_trip(tmp_path):
    devices = flat()
    path = tmp_path / "devices.txt"
    stress_devices.write_list(["vpp", "vdd", "vss", "gate", "en", "q"], devices, path)
    ports, again = stress_devices.read_list(path)
    assert ports == ["vpp", "vdd", "vss", "gate", "en", "q"]
    assert again == devices


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "text",
    [
        ".subckt rig a b\nXC1 a b sky130_fd_pr__cap_mim_m3_2 W=10 L=10\n.ends\n",
        ".subckt rig a b\nXM1 a b a sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n",
        ".subckt rig a b\nxinner a inner\n.ends\n.subckt inner a b c\nr1 a b 1k\n.ends\n",
        ".subckt rig a b\nd1 a b diode\n.ends\n",
        ".subckt rig a b\nr1 a b 1k\n",
        "+ a b\n.subckt rig a b\n.ends\n",
        ".subckt rig a b\nxloop a b rig\n.ends\n",
    ],
)
def test_flatten_refuses_what_it_cannot_rate(tmp_path, text):
    with pytest.raises(StressError):
        stress_devices.flatten(stress_devices.read_subcircuits([write(tmp_path, "bad.spice", text)]), "rig")


def test_missing_netlist_and_top_fail(tmp_path):
    with pytest.raises(StressError, match="no such file"):
        stress_devices.read_subcircuits([tmp_path / "absent.spice"])
    with pytest.raises(StressError, match="no .subckt"):
        stress_devices.flatten(stress_devices.read_subcircuits(RIG), "nothere")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "thick_mos xm1 sky130_fd_pr__nfet_g5v0d10v5 a b c d\n",
        "ports a b\nthick_mos xm1 sky130_fd_pr__nfet_g5v0d10v5 a b c\n",
        "ports a b\ncore_mos xm1 sky130_fd_pr__nfet_01v8 a b <c> a\n",
        "ports a b\nfet xm1 sky130_fd_pr__nfet_01v8 a b a a\n",
        "ports a b\nthick_mos xm1 sky130_fd_pr__nfet_g5v0d10v5 a b a a\ncore_mos xm2 sky130_fd_pr__nfet_01v8 a b a a\n",
    ],
)
def test_garbled_list_fails(tmp_path, text):
    with pytest.raises(StressError):
        stress_devices.read_list(write(tmp_path, "devices.txt", text))


def test_deck_without_a_rig_or_with_too_few_nets(tmp_path):
    with pytest.raises(StressError):
        stress_devices.rig_instances(write(tmp_path, "deck.sp", "title\nr1 a 0 1k\n.end\n"))
    instances = stress_devices.rig_instances(write(tmp_path, "deck.sp", "title\nxrig a b c rig\n.end\n"))
    with pytest.raises(StressError):
        stress_devices.bench_pairs(flat(), ["vpp", "vdd", "vss", "gate", "en", "q"], instances)


def test_thick_gate_is_rated_in_the_sense_that_turns_it_on():
    pairs = stress_devices.bench_pairs(flat(), ["vpp", "vdd", "vss", "gate", "en", "q"], [("xrig", ["vpp", "vdd", "0", "gate", "en", "q"])])
    gate = pairs["vgs_hv_max"]
    assert ("vpp", "gate", True) in gate
    assert ("xrig.fz", "gate", True) in gate
    assert ("en", "xrig.sense", True) in gate
    assert ("en", "xrig.fz", True) in gate
    assert ("gate", "vpp", True) not in gate
    assert len(gate) == 4
    assert set(pairs["v_mim_max"]) == {("xrig.sense", "xrig.xlatch.hold", False), ("0", "xrig.xlatch.hold", False)}


def test_thick_gate_is_rated_to_source_either_way_and_to_body_in_accumulation():
    pairs = stress_devices.bench_pairs(flat(), ["vpp", "vdd", "vss", "gate", "en", "q"], [("xrig", ["vpp", "vdd", "0", "gate", "en", "q"])])
    gate = pairs["vgsb_hv_max"]
    # the switch PMOS: gate to source either way, gate above well; the isolation NMOS: gate to
    # source either way, body above gate
    assert set(gate) == {("gate", "vpp", False), ("gate", "vpp", True), ("en", "xrig.sense", False), ("0", "en", True)}
    assert gate[("gate", "vpp", True)] == ["xrig.xswitch.xm1 gb"]
    assert gate[("0", "en", True)] == ["xrig.xisolate.xm1 bg"]


DECK = """stress lines test
.include {standin}
vpp vpp 0 9
vdd vdd 0 1.8
vgate gate 0 pwl(0 {top} 1u {top} 2u 4.5 3u 4.5)
ven en 0 pwl(0 0 0.4u 0 0.5u {en} 0.6u 0 3u 0)
vq q 0 pwl(0 0 2.5u 0 2.6u -0.3 2.7u 0 3u 0)
xrig vpp vdd 0 gate en q rig
.control
.include stress_save.ctl
tran 10n 3u
.include stress_max.ctl
.include report.ctl
.endc
.end
"""


def simulate(folder, en, top=9):
    listing = folder / "devices.txt"
    assert stress_devices.main(["list", "--out", str(listing), *map(str, RIG)]) == 0
    deck = write(folder, "deck.sp", DECK.format(standin=CASES / "standin.spice", en=en, top=top))
    assert stress_devices.main(["bench", "--list", str(listing), "--out", str(folder / "stress"), str(deck)]) == 0
    assert stress_devices.main(["report", "--out", str(folder / "report.ctl")]) == 0
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    places = dict(re.findall(r"^(\w+) \(rating [^)]*\) between (.*)$", log, re.M))
    return {name: float(value) for name, value in figures.items()}, places


def test_worst_of_each_class_with_the_switch_gate_worst(tmp_path):
    figures, places = simulate(tmp_path, 1.8)
    assert figures["vgs_hv_max"] == pytest.approx(4.5, abs=1e-3)
    assert places["vgs_hv_max"].startswith("vpp above gate at 2 us, xrig.xswitch.xm1 sg")
    assert figures["vds_hv_max"] == pytest.approx(9.0, abs=1e-3)
    assert places["vds_hv_max"].startswith("vpp to xrig.fz at 0 us")
    assert figures["v_lv_max"] == pytest.approx(2.1, abs=1e-3)
    assert places["v_lv_max"].startswith("q to vdd at 2.6 us")
    assert figures["v_mim_max"] == pytest.approx(2.5, abs=1e-3)
    assert places["v_mim_max"].startswith("0 to xrig.xlatch.hold at 2 us, xrig.xlatch.xc2")
    assert figures["vgsb_hv_max"] == pytest.approx(4.5, abs=1e-3)
    assert places["vgsb_hv_max"].startswith("gate to vpp at 2 us, xrig.xswitch.xm1 gs")


def test_gate_above_a_pmos_source_counts_only_in_the_either_sense_figure(tmp_path):
    figures, places = simulate(tmp_path, 1.8, top=15.2)
    assert figures["vgsb_hv_max"] == pytest.approx(6.2, abs=1e-3)
    assert places["vgsb_hv_max"].startswith("gate to vpp at 0 us, xrig.xswitch.xm1 gs")
    assert figures["vgs_hv_max"] == pytest.approx(4.5, abs=1e-3)


def test_gate_below_an_nmos_body(tmp_path):
    figures, places = simulate(tmp_path, -6.0)
    assert figures["vgsb_hv_max"] == pytest.approx(6.0, abs=1e-3)
    assert "xrig.xisolate.xm1" in places["vgsb_hv_max"]
    assert places["vgsb_hv_max"].split(" at ")[1].startswith("0.5 us")


def test_worst_found_in_the_other_order(tmp_path):
    figures, places = simulate(tmp_path, 5.2)
    assert figures["vgs_hv_max"] == pytest.approx(5.2, abs=1e-3)
    assert places["vgs_hv_max"].startswith("en above xrig.fz at 0.5 us, xrig.xisolate.xm1 gd")
    assert figures["vgsb_hv_max"] == pytest.approx(5.2, abs=1e-3)
    assert places["vgsb_hv_max"].startswith("en to xrig.sense at 0.5 us, xrig.xisolate.xm1 gs")


def test_difference_from_ground_keeps_its_sign():
    assert stress_devices.difference("0", "en") == "-v(en)"
    assert stress_devices.difference("en", "0") == "v(en)"
    assert stress_devices.difference("a", "b") == "v(a) - v(b)"


def test_command_fails_on_a_missing_list(tmp_path, capsys):
    deck = write(tmp_path, "deck.sp", "title\nxrig a b c d e f rig\n.end\n")
    assert stress_devices.main(["bench", "--list", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "x"), str(deck)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "x_save.ctl").exists()


def test_under_keeps_one_instance():
    devices = flat()
    inside = stress_devices.under(devices, "xlatch")
    assert {device.name for device in inside} == {"xlatch.xm1", "xlatch.xm2", "xlatch.xc1", "xlatch.xc2"}
    assert all(device.name.startswith("xlatch.") for device in inside)
    with pytest.raises(StressError):
        stress_devices.under(devices, "xnone")
    with pytest.raises(StressError):
        stress_devices.under(devices, "xlat")
