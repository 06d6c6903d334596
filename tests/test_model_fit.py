import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise  # noqa: E402
import params  # noqa: E402
from characterise import FitError  # noqa: E402

BIAS = dict(BIAS_E0=-4.0e-4, BIAS_EV=6.0e-5, BIAS_EV2=-1.2e-5, BIAS_ET=-3.0e-4, BIAS_ET2=-5.0e-5, BIAS_EVT=4.0e-5)
RAIL = dict(RAIL_E0=5.0e-4, RAIL_EV=-7.0e-6, RAIL_EV2=1.5e-6, RAIL_ET=3.0e-4, RAIL_EVT=-4.0e-6)
RAIL_ROUT = 24.0
LAW = dict(SW_K=0.0175, SW_VT=1.43, SW_THETA=0.63, SW_LAMBDA=0.02)
FOOTER_OHM = 4.5


def write_table(path, names, rows):
    lines = ["".join(f"{name:<18}" for name in names)]
    lines += ["".join(f"{value: .10e}   " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def unit(temp):
    return (temp - characterise.T_CENTRE) / 100.0


# read_table

def test_read_table_gives_the_columns(tmp_path):
    path = tmp_path / "bias_27.txt"
    write_table(path, ["v-sweep", "v(vpp)", "v(va)"], [(5.5, 5.5, 3.25), (5.75, 5.75, 3.5), (6.0, 6.0, 3.7501)])
    data = characterise.read_table(str(path), 2)
    assert data.shape == (3, 3)
    assert data[2, 2] == pytest.approx(3.7501, abs=1e-12)
    assert data[1, 0] == pytest.approx(5.75, abs=1e-12)


BAD_TABLES = {
    "empty": "",
    "blank lines only": "\n  \n",
    "header too short": "v-sweep v(vpp)\n5.5 5.5 3.25\n",
    "header too long": "v-sweep v(vpp) v(va) v(vl)\n5.5 5.5 3.25\n",
    "field missing": "v-sweep v(vpp) v(va)\n5.5 5.5 3.25\n6.0 6.0\n",
    "not a number": "v-sweep v(vpp) v(va)\n5.5 5.5 3.25\n6.0 6.0 3.7x\n",
    "nan": "v-sweep v(vpp) v(va)\n5.5 5.5 nan\n",
    "inf": "v-sweep v(vpp) v(va)\n5.5 -inf 3.25\n",
    "header only": "v-sweep v(vpp) v(va)\n",
}


@pytest.mark.parametrize("text", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_read_table_refuses(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        characterise.read_table(str(path), 2)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(FitError):
        characterise.read_table(str(tmp_path / "absent.txt"), 2)


# check_log

CLEAN_LOG = """Circuit: model fit: bias_gen against VPP and temperature
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 15
deck done
"""


def test_check_log_passes_a_clean_run():
    characterise.check_log(CLEAN_LOG, "bias")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xrig.vl)",
    "Warning: singular matrix:  check node vl",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-21: trouble with node \"vl\"",
    "simulation aborted",
])
def test_check_log_refuses_a_failed_run(line):
    with pytest.raises(FitError):
        characterise.check_log(CLEAN_LOG.replace("No. of", line + "\nNo. of"), "bias")


def test_check_log_refuses_a_run_that_stopped():
    with pytest.raises(FitError):
        characterise.check_log(CLEAN_LOG.replace("deck done", ""), "bias")


# bias_gen and rail_reg fits

def bias_tables(coefficients):
    vpp = np.arange(5.5, 9.0 + 1e-9, 0.25)
    dv = vpp - characterise.V_CENTRE
    tables = {}
    for temp in characterise.FIT_TEMPS:
        dt = unit(temp)
        error = (coefficients["BIAS_E0"] + coefficients["BIAS_EV"] * dv + coefficients["BIAS_EV2"] * dv * dv
                 + coefficients["BIAS_ET"] * dt + coefficients["BIAS_ET2"] * dt * dt + coefficients["BIAS_EVT"] * dv * dt)
        va = vpp - characterise.VREF * characterise.RA_OVER_R1 * (1.0 + error)
        tables[temp] = np.column_stack([vpp, vpp, va])
    return tables


def rail_sweep(coefficients, temp, load=0.0, rout=RAIL_ROUT):
    vpp = characterise.VPP_POINTS
    dv, dt = vpp - characterise.V_CENTRE, unit(temp)
    error = (coefficients["RAIL_E0"] + coefficients["RAIL_EV"] * dv + coefficients["RAIL_EV2"] * dv * dv
             + coefficients["RAIL_ET"] * dt + coefficients["RAIL_EVT"] * dv * dt)
    va = vpp - 2.25 * (1.0 + 1e-3 * dv)
    vl = vpp - characterise.RAIL_RATIO * (1.0 + error) * (vpp - va) + rout * load
    return np.column_stack([vpp, vpp, va, vl])


def rail_tables(coefficients, rout=RAIL_ROUT):
    tables = {temp: rail_sweep(coefficients, temp) for temp in characterise.FIT_TEMPS}
    loaded = rail_sweep(coefficients, 27, load=characterise.ILOAD, rout=rout)
    return tables, rail_sweep(coefficients, 27), loaded


def test_fit_bias_recovers_its_coefficients():
    fit, residual_mv = characterise.fit_bias(bias_tables(BIAS))
    for name, value in BIAS.items():
        assert fit[name] == pytest.approx(value, rel=1e-6), name
    assert residual_mv < 1e-6


@pytest.mark.parametrize("scale", [2.0, -1.0])
@pytest.mark.parametrize("name", BIAS)
def test_fit_bias_sees_a_changed_coefficient(name, scale):
    fit, _ = characterise.fit_bias(bias_tables({**BIAS, name: scale * BIAS[name]}))
    assert fit[name] == pytest.approx(scale * BIAS[name], rel=1e-6)
    assert fit[name] != pytest.approx(BIAS[name], rel=0.2)
    for other in BIAS:
        if other != name:
            assert fit[other] == pytest.approx(BIAS[other], rel=1e-6)


def test_fit_rail_recovers_its_coefficients_and_output_resistance():
    fit, residual_mv = characterise.fit_rail(*rail_tables(RAIL))
    for name, value in RAIL.items():
        assert fit[name] == pytest.approx(value, rel=1e-6), name
    assert fit["RAIL_ROUT"] == pytest.approx(RAIL_ROUT, rel=1e-6)
    assert residual_mv < 1e-6


@pytest.mark.parametrize("scale", [2.0, -1.0])
@pytest.mark.parametrize("name", RAIL)
def test_fit_rail_sees_a_changed_coefficient(name, scale):
    fit, _ = characterise.fit_rail(*rail_tables({**RAIL, name: scale * RAIL[name]}))
    assert fit[name] == pytest.approx(scale * RAIL[name], rel=1e-6)
    assert fit[name] != pytest.approx(RAIL[name], rel=0.2)
    assert fit["RAIL_ROUT"] == pytest.approx(RAIL_ROUT, rel=1e-6)


def test_fit_rail_sees_the_output_resistance_doubled_or_reversed():
    tables, base, loaded = rail_tables(RAIL, rout=2 * RAIL_ROUT)
    assert characterise.fit_rail(tables, base, loaded)[0]["RAIL_ROUT"] == pytest.approx(2 * RAIL_ROUT, rel=1e-6)
    tables, base, loaded = rail_tables(RAIL)
    assert characterise.fit_rail(tables, loaded, base)[0]["RAIL_ROUT"] == pytest.approx(-RAIL_ROUT, rel=1e-6)


def test_fit_rail_refuses_mismatched_load_sweeps():
    tables, base, loaded = rail_tables(RAIL)
    with pytest.raises(FitError):
        characterise.fit_rail(tables, base, loaded[:-1])
    shifted = loaded.copy()
    shifted[:, 0] += 0.5
    with pytest.raises(FitError):
        characterise.fit_rail(tables, base, shifted)


# switch law and column

def test_switch_current_by_hand():
    # k 0.02, vt 1.5, theta 0.5, lambda 0.1 at a drive of 4.5 V: vov 3 V, gain 0.02 / 2.5 = 8 mA/V^2
    law = (0.02, 1.5, 0.5, 0.1)
    assert characterise.switch_current(*law, 4.5, 1.0) == pytest.approx(0.008 * (3.0 - 0.5) * 1.1, rel=1e-12)
    assert characterise.switch_current(*law, 4.5, 4.0) == pytest.approx(0.5 * 0.008 * 9.0 * 1.4, rel=1e-12)
    assert characterise.switch_current(*law, 4.5, 3.0) == pytest.approx(0.5 * 0.008 * 9.0 * 1.3, rel=1e-12)
    # vsd of 2 V at a drive of 2.5 V (vov 1 V, gain 0.02 / 1.5) is past saturation
    assert characterise.switch_current(*law, 2.5, 2.0) == pytest.approx(0.5 * 0.02 / 1.5 * 1.2, rel=1e-12)


def test_switch_current_is_zero_when_off():
    law = (0.02, 1.5, 0.5, 0.1)
    current = characterise.switch_current(*law, [1.0, 1.5, 4.5, 4.5, 4.5], [2.0, 2.0, 0.0, -0.5, -3.0])
    assert np.all(current == 0.0)


def switch_sweep(drive, ohm):
    law = tuple(LAW.values())
    rows = []
    for vpp in characterise.VPP_POINTS:
        vsd = brentq(lambda x: x + characterise.switch_current(*law, drive, x) * (ohm + FOOTER_OHM) - vpp,
                     0.0, vpp, xtol=1e-14)
        current = float(characterise.switch_current(*law, drive, vsd))
        rows.append((vpp, vpp, vpp - drive, vpp - vsd, current * FOOTER_OHM))
    return np.array(rows)


def column_runs(load=15.3e-6):
    vpp = characterise.VPP_POINTS
    idle = np.column_stack([vpp, vpp, vpp - 4.5, vpp, np.zeros_like(vpp), 2e-9 + 1e-10 * vpp])
    on = idle.copy()
    on[:, 5] += load * (1.0 + 0.01 * (vpp - 7.25))
    sweeps = {(drive, ohm): switch_sweep(float(drive), ohm)
              for drive in characterise.SWITCH_DRIVES for ohm in characterise.SWITCH_OHMS}
    return idle, on, sweeps


def test_fit_column_recovers_switch_footer_and_loads():
    fit, worst_pct = characterise.fit_column(*column_runs())
    for name, value in LAW.items():
        assert fit[name] == pytest.approx(value, rel=1e-4), name
    assert fit["FOOTER_OHM"] == pytest.approx(FOOTER_OHM, rel=1e-9)
    assert fit["COLUMN_LOAD"] == pytest.approx(15.3e-6, rel=1e-9)
    assert set(fit) == {"SW_K", "SW_VT", "SW_THETA", "SW_LAMBDA", "COLUMN_LOAD", "FOOTER_OHM"}
    assert worst_pct < 1e-3


@pytest.mark.parametrize("load", [30.6e-6, -15.3e-6])
def test_fit_column_sees_the_load_doubled_or_reversed(load):
    fit, _ = characterise.fit_column(*column_runs(load=load))
    assert fit["COLUMN_LOAD"] == pytest.approx(load, rel=1e-9)


@pytest.mark.parametrize("leak", [1.5e-6, -1.5e-6])
def test_fit_column_refuses_an_idle_column_into_vl(leak):
    idle, on, sweeps = column_runs()
    idle[3, 5] = leak
    with pytest.raises(FitError):
        characterise.fit_column(idle, on, sweeps)


def test_fit_column_refuses_a_run_without_current():
    idle, on, sweeps = column_runs()
    dead = sweeps[("4.0", 1000)]
    dead[:, 3] = dead[:, 4]
    with pytest.raises(FitError):
        characterise.fit_column(idle, on, sweeps)


def test_fit_column_refuses_idle_and_on_of_different_length():
    idle, on, sweeps = column_runs()
    with pytest.raises(FitError):
        characterise.fit_column(idle, on[:-1], sweeps)


# wake

def wake_run(delay_ns, tau_ns, final=4.5, release=1e-6):
    t = np.arange(1601) * 10e-9
    elapsed_ns = (t - release) * 1e9
    drive = np.where(elapsed_ns > delay_ns, final * (1.0 - np.exp(-(elapsed_ns - delay_ns) / tau_ns)), 0.0)
    vpp = np.full_like(t, 7.0)
    return np.column_stack([t, vpp, vpp - drive])


@pytest.mark.parametrize("delay_ns, tau_ns", [(1064.0, 403.0), (150.0, 900.0)])
def test_fit_wake_recovers_delay_and_time_constant(delay_ns, tau_ns):
    fit, final = characterise.fit_wake(wake_run(delay_ns, tau_ns), release=1e-6)
    assert fit["WAKE_DELAY_NS"] == pytest.approx(delay_ns, rel=1e-4)
    assert fit["WAKE_TAU_NS"] == pytest.approx(tau_ns, rel=1e-4)
    assert final == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("final", [0.0, 0.6])
def test_fit_wake_refuses_a_rail_that_never_wakes(final):
    with pytest.raises(FitError):
        characterise.fit_wake(wake_run(300.0, 400.0, final=final), release=1e-6)


# crossing

LINE_X = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLES_X = np.arange(9.0)
TRIANGLES_Y = np.array([0.0, 2.0, 4.0, 2.0, 0.0, 2.0, 4.0, 2.0, 0.0])


def test_crossing_on_straight_lines():
    assert characterise.crossing(LINE_X, 1.0 + 2.0 * LINE_X, 4.0) == pytest.approx(1.5, abs=1e-12)
    assert characterise.crossing(LINE_X, 10.0 - 2.0 * LINE_X, 5.0, rising=False) == pytest.approx(2.5, abs=1e-12)


def test_crossing_first_and_last():
    assert characterise.crossing(TRIANGLES_X, TRIANGLES_Y, 3.0) == pytest.approx(1.5, abs=1e-12)
    assert characterise.crossing(TRIANGLES_X, TRIANGLES_Y, 3.0, last=True) == pytest.approx(5.5, abs=1e-12)
    assert characterise.crossing(TRIANGLES_X, TRIANGLES_Y, 3.0, rising=False) == pytest.approx(2.5, abs=1e-12)
    assert characterise.crossing(TRIANGLES_X, TRIANGLES_Y, 3.0, rising=False, last=True) == pytest.approx(6.5, abs=1e-12)


def test_crossing_refuses_when_there_is_none():
    with pytest.raises(FitError):
        characterise.crossing(TRIANGLES_X, TRIANGLES_Y, 5.0)
    with pytest.raises(FitError):
        characterise.crossing(LINE_X, 10.0 - 2.0 * LINE_X, 5.0)


# read_col

VDD = 1.8
TRIPS = {"normal": 2772.0, "blown": 3466.0, "intact": 1733.0}


def ramp(t, edge, rising):
    # 200 ps edge centred on the half-VDD time
    level = np.clip((t - edge) / 200e-12 + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1.0 - level)


def trip_sweep(trip_ohm, gain=4e-5):
    ohm = np.arange(500.0, 10000.0 + 1e-9, 100.0)
    # sense rises with the fuse and bends a little, as a diode's voltage does
    sense = 0.6 + gain * (ohm - trip_ohm) - 1e-9 * (ohm - trip_ohm) ** 2
    return np.column_stack([ohm, sense, np.full_like(ohm, 0.6)])


def read_runs(intact_ns=45.0, blown_ns=46.0, strobe_ns=40.0, trips=TRIPS):
    sweeps = {mode: trip_sweep(ohm) for mode, ohm in trips.items()}
    t = np.arange(5001) * 20e-12
    # a clear pulse before strobe_after, which must not count as the strobe
    strobe = ramp(t, 10e-9, True) - ramp(t, 15e-9, True) + ramp(t, strobe_ns * 1e-9, True)
    intact = ramp(t, intact_ns * 1e-9, False)
    blown = ramp(t, blown_ns * 1e-9, True)
    return sweeps, np.column_stack([t, strobe, intact, blown])


@pytest.mark.parametrize("intact_ns, blown_ns", [(45.0, 46.0), (46.0, 45.0)])
def test_fit_read_gives_trips_and_slower_delay(intact_ns, blown_ns):
    fit = characterise.fit_read(*read_runs(intact_ns, blown_ns), VDD, strobe_after=30e-9)
    assert set(fit) == {"TRIP_OHM", "TRIP_BLOWN_OHM", "TRIP_INTACT_OHM", "READ_DELAY_NS"}
    assert fit["TRIP_OHM"] == pytest.approx(2772.0, abs=0.5)
    assert fit["TRIP_BLOWN_OHM"] == pytest.approx(3466.0, abs=0.5)
    assert fit["TRIP_INTACT_OHM"] == pytest.approx(1733.0, abs=0.5)
    assert fit["READ_DELAY_NS"] == pytest.approx(6.0, rel=1e-6)


def test_fit_read_keeps_each_mode_to_its_trip():
    trips = {"normal": 3000.0, "blown": 5800.0, "intact": 1500.0}
    fit = characterise.fit_read(*read_runs(trips=trips), VDD, strobe_after=30e-9)
    assert fit["TRIP_OHM"] == pytest.approx(3000.0, abs=0.5)
    assert fit["TRIP_BLOWN_OHM"] == pytest.approx(5800.0, abs=0.5)
    assert fit["TRIP_INTACT_OHM"] == pytest.approx(1500.0, abs=0.5)


def test_trip_is_exact_on_a_straight_sweep():
    ohm = np.arange(500.0, 10000.0 + 1e-9, 100.0)
    sweep = np.column_stack([ohm, 0.6 + 4e-5 * (ohm - 2795.0), np.full_like(ohm, 0.6)])
    assert characterise.trip(sweep) == pytest.approx(2795.0, rel=1e-12)


@pytest.mark.parametrize("swapped", [("blown", "intact"), ("normal", "blown"), ("normal", "intact")])
def test_fit_read_refuses_trips_out_of_order(swapped):
    sweeps, wave = read_runs()
    first, second = swapped
    sweeps[first], sweeps[second] = sweeps[second], sweeps[first]
    with pytest.raises(FitError, match="order"):
        characterise.fit_read(sweeps, wave, VDD, strobe_after=30e-9)


def test_fit_read_refuses_a_missing_or_unknown_mode():
    sweeps, wave = read_runs()
    missing = {mode: sweep for mode, sweep in sweeps.items() if mode != "blown"}
    with pytest.raises(FitError):
        characterise.fit_read(missing, wave, VDD, strobe_after=30e-9)
    with pytest.raises(FitError):
        characterise.fit_read({**sweeps, "other": sweeps["normal"]}, wave, VDD, strobe_after=30e-9)


def test_fit_read_refuses_wrong_bits():
    sweeps, wave = read_runs()
    for swapped in (wave[:, [0, 1, 3, 2]], wave[:, [0, 1, 2, 2]], wave[:, [0, 1, 3, 3]]):
        with pytest.raises(FitError, match="wrong bits"):
            characterise.fit_read(sweeps, swapped, VDD, strobe_after=30e-9)


def test_fit_read_refuses_q_before_the_strobe():
    with pytest.raises(FitError, match="before the strobe"):
        characterise.fit_read(*read_runs(intact_ns=35.0, blown_ns=36.0), VDD, strobe_after=30e-9)


def test_fit_read_refuses_one_q_before_the_strobe():
    with pytest.raises(FitError, match="before the strobe"):
        characterise.fit_read(*read_runs(intact_ns=35.0, blown_ns=46.0), VDD, strobe_after=30e-9)


@pytest.mark.parametrize("mode", TRIPS)
def test_fit_read_refuses_a_trip_sweep_that_does_not_rise(mode):
    sweeps, wave = read_runs()
    trip = sweeps[mode]
    dipped = trip.copy()
    dipped[40, 1] = dipped[38, 1]
    flat = trip.copy()
    flat[41, 1] = flat[40, 1]
    falling = trip[:, [0, 2, 1]]
    backwards = trip[::-1]
    for sweep in (dipped, flat, falling, backwards):
        with pytest.raises(FitError):
            characterise.fit_read({**sweeps, mode: sweep}, wave, VDD, strobe_after=30e-9)


def test_fit_read_refuses_a_sweep_that_never_trips():
    sweeps, wave = read_runs()
    with pytest.raises(FitError):
        characterise.fit_read({**sweeps, "blown": trip_sweep(12000.0)}, wave, VDD, strobe_after=30e-9)


# ready_det

READY = dict(READY_SET_V=4.0, READY_CLEAR_V=3.76, READY_EV=0.016, READY_EV2=0.0097,
             READY_SET_FILTER_NS=1836.0, READY_CLEAR_FILTER_NS=1101.0)


def ready_level(values, name, vpp):
    dv = vpp - characterise.V_CENTRE
    return values[f"READY_{name}_V"] * (1.0 + values["READY_EV"] * dv + values["READY_EV2"] * dv * dv)


def ready_run(values, vpp, offsets=(0.0, 0.0), slews=characterise.READY_SLEWS, width=20e-9):
    """The ready deck's table for a circuit that follows the model, with each direction's level moved by an offset."""
    points, ramps, stop = characterise.ready_schedule(slews)
    corners = np.array([t for t, _ in points])
    t = np.union1d(np.arange(0.0, stop, 10e-9), corners)
    drive = np.interp(t, corners, [v for _, v in points])
    ready = np.zeros_like(t)
    for number, (start, end) in enumerate(ramps):
        rising = number % 2 == 0
        name = "SET" if rising else "CLEAR"
        level = ready_level(values, name, vpp) + offsets[0 if rising else 1]
        from_level, to_level = (characterise.READY_LOW, characterise.READY_HIGH)[::1 if rising else -1]
        passed = start + (level - from_level) / (to_level - from_level) * (end - start)
        edge = passed + 1e-9 * values[f"READY_{name}_FILTER_NS"]
        step = np.clip((t - edge) / width + 0.5, 0.0, 1.0)
        ready = ready + VDD * (step if rising else -step)
    return np.column_stack([t, np.full_like(t, vpp), vpp - drive, ready]), ramps


def ready_tables(values=READY, offsets=None):
    tables = {}
    for vpp in characterise.READY_VPPS:
        tables[vpp], ramps = ready_run(values, vpp, (offsets or {}).get(vpp, (0.0, 0.0)))
    return tables, ramps


def test_ready_schedule_by_hand():
    points, ramps, stop = characterise.ready_schedule((1e6, 0.5e6))
    span = characterise.READY_HIGH - characterise.READY_LOW
    assert [end - start for start, end in ramps] == pytest.approx([span / 1e6, span / 1e6, span / 0.5e6, span / 0.5e6])
    assert points[0] == (0.0, 0.0) and points[-1] == (pytest.approx(stop), 0.0)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    assert characterise.pwl([(0.0, 0.0), (1.5e-6, 3.0)]) == "0 0 1.5e-06 3"


def test_edges_by_hand():
    t = np.arange(6.0)
    y = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 4.0])
    assert characterise.edges(t, y, 1.0) == [(0.5, True), (2.5, False), (4.25, True)]
    assert characterise.edges(t, y, 5.0) == []


def test_fit_ready_recovers_levels_and_filters():
    fit, worst = characterise.fit_ready(*ready_tables(), VDD)
    assert set(fit) == set(READY)
    for name, value in READY.items():
        assert fit[name] == pytest.approx(value, rel=1e-5, abs=1e-7), name
    assert worst < 1e-5


@pytest.mark.parametrize("changed", [
    dict(READY_SET_FILTER_NS=918.0, READY_CLEAR_FILTER_NS=2202.0),
    dict(READY_SET_FILTER_NS=1101.0, READY_CLEAR_FILTER_NS=1836.0),
    dict(READY_SET_V=4.3, READY_CLEAR_V=3.5),
    dict(READY_EV=-0.016, READY_EV2=-0.005),
])
def test_fit_ready_sees_changed_values(changed):
    values = {**READY, **changed}
    fit, worst = characterise.fit_ready(*ready_tables(values), VDD)
    for name, value in values.items():
        assert fit[name] == pytest.approx(value, rel=1e-5, abs=1e-7), name
    assert worst < 1e-5


def test_fit_ready_keeps_the_vpp_runs_apart():
    tables, ramps = ready_tables()
    reordered = {vpp: tables[vpp] for vpp in reversed(list(tables))}
    assert characterise.fit_ready(reordered, ramps, VDD)[0] == pytest.approx(characterise.fit_ready(tables, ramps, VDD)[0])
    swapped, _ = characterise.fit_ready({5.5: tables[9.0], 7.0: tables[7.0], 9.0: tables[5.5]}, ramps, VDD)
    for name in ("SET", "CLEAR"):
        assert ready_level(swapped, name, 5.5) == pytest.approx(ready_level(READY, name, 9.0), rel=1e-5)
        assert ready_level(swapped, name, 9.0) == pytest.approx(ready_level(READY, name, 5.5), rel=1e-5)
        assert ready_level(swapped, name, 5.5) != pytest.approx(ready_level(READY, name, 5.5), rel=1e-2)


@pytest.mark.parametrize("large, small", [(5.5, 9.0), (9.0, 5.5)])
def test_fit_ready_worst_takes_the_largest_misfit(large, small):
    # a clear level off the shared curve at one VPP: the fitted curve passes midway between the two relative errors
    tables, ramps = ready_tables(offsets={large: (0.0, 0.040), small: (0.0, -0.010)})
    _, worst = characterise.fit_ready(tables, ramps, VDD)
    clear = ready_level(READY, "CLEAR", large)
    set_level = ready_level(READY, "SET", large)
    expected = 0.5 * 0.040 * set_level / clear
    assert worst == pytest.approx(expected, rel=1e-3)


def test_fit_ready_refuses_ready_high_at_the_start():
    tables, ramps = ready_tables()
    tables[7.0][:, 3] = VDD - tables[7.0][:, 3]
    with pytest.raises(FitError):
        characterise.fit_ready(tables, ramps, VDD)


def test_fit_ready_refuses_a_glitch():
    tables, ramps = ready_tables()
    run = tables[9.0]
    gap = (run[:, 0] > ramps[1][1] + 1e-6) & (run[:, 0] < ramps[1][1] + 1.2e-6)
    run[gap, 3] = VDD
    with pytest.raises(FitError, match="moved"):
        characterise.fit_ready(tables, ramps, VDD)


def test_fit_ready_refuses_an_edge_on_a_hold():
    # the set level so high that ready sets only on the hold at the top of the fastest ramp
    values = {**READY, "READY_SET_V": 4.85}
    with pytest.raises(FitError, match="outside its ramp"):
        characterise.fit_ready(*ready_tables(values), VDD)


def test_fit_ready_refuses_an_edge_before_its_level():
    with pytest.raises(FitError, match="before the drive passes"):
        characterise.fit_ready(*ready_tables({**READY, "READY_CLEAR_FILTER_NS": -300.0}), VDD)


def test_fit_ready_refuses_a_clear_level_above_the_set_level():
    with pytest.raises(FitError, match="not below"):
        characterise.fit_ready(*ready_tables({**READY, "READY_SET_V": 3.7, "READY_CLEAR_V": 3.9}), VDD)


def test_fit_ready_refuses_runs_without_the_centre_or_a_third_point():
    tables, ramps = ready_tables()
    with pytest.raises(FitError):
        characterise.fit_ready({vpp: data for vpp, data in tables.items() if vpp != 7.0}, ramps, VDD)
    with pytest.raises(FitError):
        characterise.fit_ready({vpp: data for vpp, data in tables.items() if vpp != 9.0}, ramps, VDD)


def test_fit_ready_refuses_one_slew():
    tables, ramps = {}, None
    for vpp in characterise.READY_VPPS:
        tables[vpp], ramps = ready_run(READY, vpp, slews=(0.1e6, 0.1e6))
    with pytest.raises(FitError, match="fewer than two slews"):
        characterise.fit_ready(tables, ramps, VDD)


# model drive

MODEL_OUTPUT = """VCD info: dumpfile not opened
drive state=idle temp=27 vpp=5.500000 vdrv=4.499123456
drive state=program temp=27 vpp=5.500000 vdrv=4.490500000
drive state=idle temp=27 vpp=6.000000 vdrv=4.500000001
sweep done
"""


def test_parse_model_drive_reads_its_rows():
    assert characterise.parse_model_drive(MODEL_OUTPUT) == [
        ("idle", 27.0, 5.5, 4.499123456),
        ("program", 27.0, 5.5, 4.4905),
        ("idle", 27.0, 6.0, 4.500000001),
    ]


@pytest.mark.parametrize("line", [
    "drive state=idle temp=27 vpp=6.500000",
    "drive state=asleep temp=27 vpp=6.500000 vdrv=4.5",
    "drive state=idle temp=27 vpp=6.5.0 vdrv=4.5",
    "drive state=idle temp=27 vpp=6.500000 vdrv=4.5 extra",
])
def test_parse_model_drive_refuses_a_garbled_line(line):
    with pytest.raises(FitError):
        characterise.parse_model_drive(MODEL_OUTPUT.replace("sweep done", line + "\nsweep done"))


def test_parse_model_drive_refuses_a_drive_that_is_not_finite():
    with pytest.raises(FitError):
        characterise.parse_model_drive(MODEL_OUTPUT.replace("vdrv=4.490500000", "vdrv=nan"))


def test_parse_model_drive_refuses_an_unfinished_or_empty_sweep():
    with pytest.raises(FitError):
        characterise.parse_model_drive(MODEL_OUTPUT.replace("sweep done", ""))
    with pytest.raises(FitError):
        characterise.parse_model_drive("VCD info: dumpfile not opened\nsweep done\n")


# model against circuit

MODEL = [("idle", 27.0, 5.5, 4.500), ("program", 27.0, 5.5, 4.490), ("idle", 27.0, 6.0, 4.501)]


@pytest.mark.parametrize("idle_error, program_error", [(0.002, -0.005), (-0.005, 0.002), (0.005, -0.002)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_takes_the_largest(idle_error, program_error, order):
    # circuit VPP as ngspice writes it, a little off the model's grid
    circuit = [("idle", 5.5 + 1e-10, 4.500 - idle_error), ("program", 5.5, 4.490 - program_error), ("idle", 6.0, 4.501)]
    worst = characterise.worst_difference(MODEL, circuit[::order])
    assert worst == pytest.approx(max(abs(idle_error), abs(program_error)), abs=1e-12)


def test_worst_difference_refuses_a_point_the_model_lacks():
    with pytest.raises(FitError):
        characterise.worst_difference(MODEL, [("idle", 5.5, 4.5), ("program", 6.0, 4.5)])
    with pytest.raises(FitError):
        characterise.worst_difference(MODEL, [("idle", 6.5, 4.5)])


# params include file

NETLIST = "* bias_gen, extracted\n.subckt bias_gen vpp va\n.ends\n.subckt footer fb pgnd\n.ends\n"


def all_values():
    return {name: 0.25 + 1.5 * number for number, name in enumerate(params.NAMES)}


def test_params_line_names_the_netlists():
    assert characterise.params_line("tt", NETLIST) == (
        "generated by model/characterise.py (signoff sim signoff/snapfuse.toml model --corner tt) "
        "at corner tt from bias_gen extracted, footer schematic")


def test_render_gives_one_line_per_parameter():
    first_line = characterise.params_line("tt", NETLIST)
    values = all_values()
    lines = params.render(values, first_line).splitlines()
    assert lines[0] == "// " + first_line
    assert len(lines) == 1 + len(params.NAMES)
    for name, line in zip(params.NAMES, lines[1:]):
        assert line.startswith(f"parameter real {name} = ")
        assert float(line.split("=")[1].split(";")[0]) == values[name]
    assert sum(line.startswith("parameter real ") for line in lines) == len(params.NAMES)


@pytest.mark.parametrize("name", ["TEMP_C", "SW_LAMBDA", "READ_DELAY_NS"])
def test_render_refuses_a_missing_parameter(name):
    values = all_values()
    del values[name]
    with pytest.raises(ValueError):
        params.render(values, "generated")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_render_refuses_a_value_that_is_not_finite(value):
    with pytest.raises(ValueError):
        params.render({**all_values(), "RAIL_ROUT": value}, "generated")
