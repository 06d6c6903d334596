"""Phase margins of the rail and bias loops from the Tian probe runs of benches/stability.sp."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from snapfuse_measure import MeasureError, read_wrdata, worst  # noqa: E402

RAIL_STATES = ("idle", "light", "switch", "heavy")


def read_probe(path):
    """Frequency, complex probe node voltage and complex probe branch current of one run."""
    freq, columns = read_wrdata(path, ["v_re", "v_im", "i_re", "i_im"])
    return freq, columns["v_re"] + 1j * columns["v_im"], columns["i_re"] + 1j * columns["i_im"]


def loop_gain(voltage_run, current_run):
    """Loop gain from the two runs of a probe.

    The probe source has its positive side on the forward node, and the current source drives the
    return node. Run one injects the voltage and gives the forward node voltage V1; run two injects
    the current and gives the probe current I2 into the forward side, which is minus the source's
    branch current. Then 1 / (1 + T) = V1 + I2.
    """
    freq_v, v1, _ = voltage_run
    freq_i, _, branch = current_run
    if not np.array_equal(freq_v, freq_i):
        raise MeasureError("the two probe runs have different frequencies")
    return freq_v, 1 / (v1 - branch) - 1


def phase_margin(freq, gain):
    """Phase margin in degrees, and the frequency, at the first unity crossing of |T|."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {freq[0]:g} Hz: no unity crossing to judge")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:g} Hz")

    # A loop gain that starts near -180 deg is accepted only if its phase then rises toward -90 deg.
    # That is one right-half-plane pole of the opened loop (a second path closes around the break,
    # here the pad drop under program current), and the closed loop is stable when |T| > 1 there.
    # A phase that falls from -180 deg is true positive feedback.
    if abs(phase[0]) > 90:
        phase = phase - 360 * np.round((phase[0] + 180) / 360)
        if phase[below[0]] <= -180:
            raise MeasureError(f"phase {phase[0]:.0f} deg at {freq[0]:g} Hz: the loop is not negative feedback")

    # interpolate in log frequency and log magnitude
    k = below[0]
    log_m = np.log10(magnitude[k - 1:k + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing = 10 ** (np.log10(freq[k - 1]) + share * np.log10(freq[k] / freq[k - 1]))
    return 180 + crossing_phase, crossing


def margin(folder, name):
    folder = Path(folder)
    freq, gain = loop_gain(read_probe(folder / f"{name}_v.txt"), read_probe(folder / f"{name}_i.txt"))
    return phase_margin(freq, gain)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        rail = {state: margin(folder, f"rail_{state}") for state in RAIL_STATES}
        bias = margin(folder, "bias")
        _, rail_worst = worst({state: pm for state, (pm, _) in rail.items()}, "min")
    except MeasureError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1

    for state, (pm, unity) in rail.items():
        print(f"rail_{state}_pm_deg = {pm:.2f}")
        print(f"rail_{state}_unity_khz = {unity / 1e3:.1f}")
    print(f"rail_pm_deg = {rail_worst:.2f}")
    print(f"bias_pm_deg = {bias[0]:.2f}")
    print(f"bias_unity_khz = {bias[1] / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
