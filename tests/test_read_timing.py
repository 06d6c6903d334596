"""The rden-to-strobe gap of the read benches is the sequencer's, and keeps 1.5 x t_RS."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def seq_parameter(name):
    text = (ROOT / "rtl" / "snapfuse_seq.sv").read_text()
    found = re.findall(rf"parameter\s+longint\s+{name}\s*=\s*(\d+)\s*[,)]", text)
    assert len(found) == 1, f"{name}: {found}"
    return int(found[0])


def rig_gap_ns():
    text = (ROOT / "benches" / "rig.spice").read_text()
    found = re.findall(r"^\.param\s+rden_to_strobe\s*=\s*([0-9.]+)n\s*$", text, re.M)
    assert len(found) == 1, found
    return float(found[0])


def test_benches_use_the_sequencer_gap():
    assert rig_gap_ns() == seq_parameter("RDEN_TO_STROBE_NS")


def test_gap_keeps_half_of_t_rs_spare():
    assert 2 * seq_parameter("RDEN_TO_STROBE_NS") >= 3 * seq_parameter("T_RS_NS")


def test_t_rs_covers_the_settling_run():
    # worst settling of the read bench with 30 mismatch samples at ss_hot and ss_cold: 9.10 ns
    assert seq_parameter("T_RS_NS") >= 9.10
