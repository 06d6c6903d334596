"""Phase margins of the rail and bias loops from the Tian probe runs of benches/stability.sp."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from snapfuse_measure import MeasureError, read_wrdata, worst  # noqa: E402

RAIL_STATES = ("idle", "light", "switch", "heavy")
STEP_STATES = ("idle", "program")
STEP_ON = 2e-6
STEP_OFF = 6e-6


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

    # negative feedback starts near 0 deg; anything else is a break that leaves a second loop closed
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase {phase[0]:.0f} deg at {freq[0]:g} Hz: the loop is not negative feedback")

    # interpolate in log frequency and log magnitude
    k = below[0]
    log_m = np.log10(magnitude[k - 1:k + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing = 10 ** (np.log10(freq[k - 1]) + share * np.log10(freq[k] / freq[k - 1]))
    return 180 + crossing_phase, crossing


def step_overshoot(time, value, start, end):
    """Ring-back of a load-step response, in percent of its first excursion.

    The response is taken against its final value (the last tenth of start to end). After the largest
    excursion, the largest swing to the other side of the final value is the overshoot.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"fewer than ten samples from {start:g} to {end:g} s")
    time, value = time[window], value[window]
    final = value[time >= end - 0.1 * (end - start)].mean()
    deviation = value - final
    first = int(np.argmax(np.abs(deviation)))
    excursion = deviation[first]
    if excursion == 0:
        raise MeasureError("the response never leaves its final value")
    ring = -np.sign(excursion) * deviation[first:]
    return 100 * max(0.0, float(ring.max())) / abs(excursion), abs(excursion)


def read_step(path):
    time, columns = read_wrdata(path, ["drive"])
    return time, columns["drive"]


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
        steps = {state: step_overshoot(*read_step(Path(folder) / f"step_{state}.txt"), STEP_ON, STEP_OFF)
                 for state in STEP_STATES}
        _, step_worst = worst({state: pct for state, (pct, _) in steps.items()}, "max")
    except MeasureError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1

    for state, (pm, unity) in rail.items():
        print(f"rail_{state}_pm_deg = {pm:.2f}")
        print(f"rail_{state}_unity_khz = {unity / 1e3:.1f}")
    print(f"rail_pm_deg = {rail_worst:.2f}")
    for state, (pct, excursion) in steps.items():
        print(f"rail_step_{state}_overshoot_pct = {pct:.2f}")
        print(f"rail_step_{state}_excursion_mv = {1e3 * excursion:.2f}")
    print(f"rail_step_overshoot_pct = {step_worst:.2f}")
    print(f"bias_pm_deg = {bias[0]:.2f}")
    print(f"bias_unity_khz = {bias[1] / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
