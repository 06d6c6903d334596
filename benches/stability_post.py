"""Phase margins of the rail and bias loops from the Tian probe runs of benches/stability.sp."""
import os
import sys

import numpy as np

RAIL_STATES = ("idle", "light", "switch", "heavy")


class ProbeError(Exception):
    pass


def read_probe(path):
    """Frequency and complex probe node voltage and probe current, as wrdata wrote them."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ProbeError(f"{path}: {error}") from error
    if table.shape[1] != 6 or table.shape[0] < 2:
        raise ProbeError(f"{path}: expected six columns and several rows, got {table.shape}")
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], table[:, 3]):
        raise ProbeError(f"{path}: frequencies differ or values are not finite")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def loop_gain(voltage_run, current_run):
    """Loop gain from the two runs of a probe.

    The probe source has its positive side on the forward node, and the current source drives the
    return node. Run one injects the voltage and gives the forward node voltage V1; run two injects
    the current and gives the probe current I2 (positive into the forward side, so minus the
    source's branch current). 1 / (1 + T) = V1 + I2.
    """
    freq_v, v1, _ = voltage_run
    freq_i, _, branch = current_run
    if not np.array_equal(freq_v, freq_i):
        raise ProbeError("the two probe runs have different frequencies")
    return freq_v, 1 / (v1 - branch) - 1


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing of |T|."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise ProbeError(f"phase {phase[0]:.0f} deg at {freq[0]:g} Hz: the loop is not negative feedback")
    if magnitude[0] <= 1:
        raise ProbeError(f"|T| = {magnitude[0]:.3g} at {freq[0]:g} Hz: no unity crossing to judge")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ProbeError(f"|T| stays above 1 up to {freq[-1]:g} Hz")
    k = below[0]
    log_f = np.log10(freq[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + crossing_phase, 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))


def margin(folder, name):
    freq, gain = loop_gain(read_probe(os.path.join(folder, f"{name}_v.txt")),
                           read_probe(os.path.join(folder, f"{name}_i.txt")))
    return phase_margin(freq, gain)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        rail = {state: margin(folder, f"rail_{state}") for state in RAIL_STATES}
        bias = margin(folder, "bias")
    except ProbeError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1

    for state, (pm, unity) in rail.items():
        print(f"rail_{state}_pm_deg = {pm:.2f}")
        print(f"rail_{state}_unity_khz = {unity / 1e3:.1f}")
    print(f"rail_pm_deg = {min(pm for pm, _ in rail.values()):.2f}")
    print(f"bias_pm_deg = {bias[0]:.2f}")
    print(f"bias_unity_khz = {bias[1] / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
