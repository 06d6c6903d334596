import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "veriloga" / "efuse.osdi"

R_BLOWN = 10e3
P_LOSS = 1e-3
E_BLOW = 0.3e-6
E_SPAN = 0.05e-6


def simulate(folder, circuit, stop, step):
    assert OSDI.is_file(), f"{OSDI} is missing (make osdi)"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    (folder / "fuse.sp").write_text(
        "fuse model test\n"
        f"{circuit}\n"
        ".control\n"
        f"tran {step} {stop} 0 {step}\n"
        "wrdata out.txt v(a)\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(
        ["ngspice", "-b", "fuse.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for word in ("error", "singular", "failed"):
        assert word not in log.lower(), log
    data = np.loadtxt(folder / "out.txt")
    return data[:, 0], data[:, 1]


def test_program_at_constant_current(tmp_path):
    current, rise = 14e-3, 1e-9
    time, volts = simulate(
        tmp_path,
        f"ip 0 a dc 0 pwl(0 0 {rise} {current})\n"
        "nfuse a 0 efuse_model\n"
        ".model efuse_model efuse r_intact=300",
        stop="12u", step="2n",
    )
    after = time > rise
    time, volts = time[after], volts[after]
    resistance = volts / current

    # 58.8 mW less the 1 mW threshold reaches 0.3 uJ in 5.190 us, and the ramp adds 2/3 of its rise
    power = current * current * 300
    t_expected = E_BLOW / (power - P_LOSS) + 2 * rise / 3
    t_onset = time[np.argmax(resistance > 1.001 * 300)]
    assert t_expected <= t_onset <= 1.01 * t_expected

    # energy from the terminals against the resistance it gives
    excess = np.clip(volts * current - P_LOSS, 0, None)
    energy = np.concatenate(([0], np.cumsum(np.diff(time) * (excess[1:] + excess[:-1]) / 2)))
    energy += current * current * 300 * rise / 3
    intact = energy < E_BLOW - 0.001e-6
    assert intact.sum() > 100
    assert np.allclose(resistance[intact], 300, rtol=1e-4)
    halfway = np.argmin(abs(energy - (E_BLOW + E_SPAN / 2)))
    assert 4.5e3 <= resistance[halfway] <= 5.8e3
    blown = energy > E_BLOW + E_SPAN + 0.001e-6
    assert blown.sum() > 100
    assert np.all(resistance[blown] >= 0.999 * R_BLOWN)
    assert np.all(np.diff(resistance) >= -1e-9 * R_BLOWN)


@pytest.mark.parametrize("r_intact", [None, 100, 300])
def test_read_adds_no_energy(tmp_path, r_intact):
    # 20 ms at 200 uA would pass 0.1 uJ into the fuse without the threshold
    current = 200e-6
    setting = "" if r_intact is None else f"r_intact={r_intact}"
    time, volts = simulate(
        tmp_path,
        f"ip 0 a dc 0 pwl(0 0 1n {current})\n"
        "nfuse a 0 efuse_model\n"
        f".model efuse_model efuse {setting} e0=0.2999u",
        stop="20m", step="10u",
    )
    resistance = volts[time > 1e-9] / current
    assert time[-1] == pytest.approx(20e-3)
    assert np.allclose(resistance, r_intact or 300, rtol=1e-6)


def test_preset_energy_reads_blown(tmp_path):
    current = 200e-6
    time, volts = simulate(
        tmp_path,
        f"ip 0 a dc 0 pwl(0 0 1n {current})\n"
        "nfuse a 0 efuse_model\n"
        ".model efuse_model efuse r_intact=300 e0=0.36u",
        stop="10u", step="10n",
    )
    resistance = volts[time > 1e-9] / current
    assert np.allclose(resistance, R_BLOWN, rtol=1e-6)
