import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import clockgen, pump, spectrum, startup
from measure.waveform import MeasureError, crossings, mean, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write(path, names, time, *columns):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def trapezoid_pulses(time, edges, high=2.2, slope=0.5e-9):
    """A 0/high waveform with linear edges; edges are (rise, fall) times at the 50% point."""
    wave = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / slope + 0.5, 0, 1)
        down = np.clip((fall - time) / slope + 0.5, 0, 1)
        wave = np.maximum(wave, high * np.minimum(up, down))
    return wave


# WAVEFORM FILES

def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read(tmp_path / "absent.txt", ("a",))


def test_read_rejects_garbled_number():
    with pytest.raises(MeasureError, match="not numbers"):
        read(CASES / "garbled_wrdata.txt", ("supply", "p1", "p2", "p3"))


def test_read_rejects_wrong_column_count():
    with pytest.raises(MeasureError, match="3 columns, expected 4"):
        read(CASES / "short_wrdata.txt", ("supply", "p1", "p2", "p3"))


def test_read_rejects_time_running_backwards(tmp_path):
    path = write(tmp_path / "w.txt", ["a"], [0, 2e-9, 1e-9], [0, 1, 2])
    with pytest.raises(MeasureError, match="backwards"):
        read(path, ("a",))


def test_mean_and_crossings_of_a_known_sine():
    time = np.linspace(0, 1e-6, 20001)
    wave = 1.5 - np.cos(2 * np.pi * 3e6 * time)
    assert mean(time, wave, 0, 1e-6) == pytest.approx(1.5, abs=1e-6)
    up = crossings(time, wave, 1.5, rising=True)
    down = crossings(time, wave, 1.5, rising=False)
    assert up[0] == pytest.approx(0.25 / 3e6, rel=1e-4)
    assert down[0] == pytest.approx(0.75 / 3e6, rel=1e-4)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        mean(time, time, 0.5e-6, 2e-6)


# CLOCK GAPS

def phase_file(path, gaps_ns, width_ns=80.0):
    """P1, P2, P1, P3, ... with the given gaps in turn (ns), one after each pulse."""
    order = ["p1", "p2", "p1", "p3"]
    edges = {phase: [] for phase in clockgen.PHASES}
    start = 600.0
    for index in range(12):
        fall = start + width_ns
        edges[order[index % 4]].append((start * 1e-9, fall * 1e-9))
        start = fall + gaps_ns[index % len(gaps_ns)]
    time = np.arange(0, (start + 100) * 1e-9, 0.05e-9)
    return write(path, ["v(vin)", "v(p1)", "v(p2)", "v(p3)"], time, np.full_like(time, 2.2),
                 *(trapezoid_pulses(time, edges[phase]) for phase in clockgen.PHASES))


@pytest.mark.parametrize("gaps_ns", [(4.0, 3.0, 5.0, 4.5), (5.0, 4.5, 4.0, 3.0)])
def test_smallest_gap_in_either_order(tmp_path, gaps_ns):
    assert clockgen.measure(phase_file(tmp_path / "c.txt", gaps_ns), after=0.5e-6) == pytest.approx(3.0e-9, abs=0.02e-9)


def test_gap_is_fall_to_rise_not_rise_to_rise(tmp_path):
    # With 80 ns pulses, a rise-to-rise or fall-to-fall slip would report about 84 ns
    assert clockgen.measure(phase_file(tmp_path / "c.txt", (4.0,)), after=0.5e-6) == pytest.approx(4.0e-9, abs=0.02e-9)


def test_overlap_gives_negative_gap(tmp_path):
    assert clockgen.measure(phase_file(tmp_path / "c.txt", (4.0, -2.0)), after=0.5e-6) == pytest.approx(-2.0e-9, abs=0.02e-9)


def test_missing_phase_fails(tmp_path):
    time = np.arange(0, 2e-6, 0.1e-9)
    p1 = trapezoid_pulses(time, [(0.6e-6, 0.7e-6), (0.9e-6, 1.0e-6)])
    path = write(tmp_path / "c.txt", ["v(vin)", "v(p1)", "v(p2)", "v(p3)"], time, np.full_like(time, 2.2), p1, 0 * time, 0 * time)
    with pytest.raises(MeasureError, match="p2 rises fewer than twice"):
        clockgen.measure(path, after=0.5e-6)


def test_clockgen_command_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.clockgen"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "clockgen.txt" in done.stderr


# FOURIER

def ripple_case(amplitude_in, amplitude_out, phase=0.7):
    time = np.sort(np.concatenate((np.linspace(0, 60e-6, 30001), np.random.default_rng(1).uniform(0, 60e-6, 5000))))
    supply = 3.3 + amplitude_in * np.sin(2 * np.pi * 50e3 * time)
    switching = 0.03 * np.sign(np.sin(2 * np.pi * 3e6 * time))
    output = 4.2 + amplitude_out * np.sin(2 * np.pi * 50e3 * time + phase) + switching
    return time, supply, output


def test_fourier_amplitude_of_a_known_sine():
    time, supply, _ = ripple_case(0.025, 0.001)
    assert abs(spectrum.component(time, supply, 50e3, 20e-6, 60e-6)) == pytest.approx(0.025, rel=1e-3)


def test_rejection_of_a_known_ratio():
    time, supply, output = ripple_case(0.025, 0.0025)
    assert spectrum.rejection_db(time, supply, output, 50e3, 20e-6, 60e-6) == pytest.approx(20.0, abs=0.05)


def test_gain_gives_negative_rejection():
    time, supply, output = ripple_case(0.025, 0.05)
    assert spectrum.rejection_db(time, supply, output, 50e3, 20e-6, 60e-6) == pytest.approx(-6.02, abs=0.05)


def test_fourier_needs_whole_periods():
    time, supply, _ = ripple_case(0.025, 0.001)
    with pytest.raises(MeasureError, match="whole number of periods"):
        spectrum.component(time, supply, 50e3, 20e-6, 55e-6)


# PUMP FIGURES

def pump_case(vneg=-2.0, iin=150e-6):
    time = np.linspace(0, 50e-6, 50001)
    flat = np.ones_like(time)
    supply, vpos = ripple_case(0.025, 0.0025)[1:]
    supply, vpos = (np.interp(time, ripple_case(0.025, 0.0025)[0], wave) for wave in (supply, vpos))
    columns = {"vdd": supply, "vin": 2.2 * flat, "iin": iin * flat, "vpos": vpos, "ipos": 50e-6 * flat,
               "vneg": vneg * flat, "ineg": 50e-6 * flat}
    return time, columns


def test_efficiency_of_known_powers():
    time, columns = pump_case()
    # (4.2 V x 50 uA + 2.0 V x 50 uA) / (2.2 V x 150 uA)
    assert pump.efficiency_pct(time, columns, 10e-6, 50e-6) == pytest.approx(100 * 310 / 330, rel=2e-3)


def test_efficiency_counts_vneg_as_delivered_power():
    time, columns = pump_case(vneg=-1.0)
    assert pump.efficiency_pct(time, columns, 10e-6, 50e-6) == pytest.approx(100 * 260 / 330, rel=2e-3)


def test_efficiency_without_input_power_fails():
    time, columns = pump_case(iin=0.0)
    with pytest.raises(MeasureError, match="no power"):
        pump.efficiency_pct(time, columns, 10e-6, 50e-6)


def test_pump_figures_window_and_rejection():
    time, columns = pump_case()
    found = pump.figures(time, columns, 10e-6, 50e3, 2)
    assert found["vpos"] == pytest.approx(4.2, abs=2e-3)
    assert found["vneg"] == pytest.approx(-2.0)
    assert found["ripple_mv"] == pytest.approx(65.0, abs=0.5)
    assert found["rejection_db"] == pytest.approx(20.0, abs=0.05)


def test_short_run_prints_no_rejection():
    time, columns = pump_case()
    assert "rejection_db" not in pump.figures(time, columns, 20e-6, 50e3, 2)


# START-UP FIGURES

def startup_case(tau_pos, tau_neg, enable=1e-6):
    time = np.linspace(0, 40e-6, 40001)
    on = np.clip(time - enable, 0, None)
    vpos = 4.2 * (1 - np.exp(-on / tau_pos))
    vneg = -2.0 * (1 - np.exp(-on / tau_neg))
    columns = {"en": 1.8 * (time > enable), "vin": np.minimum(vpos, 2.2), "vpos": vpos, "vneg": vneg,
               "top": vpos - 0.1, "vhi": vpos + 0.05, "bottom": vneg + 0.05}
    return time, columns


@pytest.mark.parametrize("taus", [(5e-6, 2e-6), (2e-6, 5e-6)])
def test_t90_takes_the_slower_rail_in_either_order(taus):
    time, columns = startup_case(*taus)
    # 5 us x ln 10, less what the rail still lacks at the end of the run
    assert startup.figures(time, columns, 1e-6)["t90_us"] == pytest.approx(11.51, abs=0.05)


def test_margin_takes_the_smaller_rail():
    time, columns = startup_case(2e-6, 2e-6)
    assert startup.figures(time, columns, 1e-6)["margin_mv"] == pytest.approx(200.0, abs=1.0)
    columns["vpos"] = columns["vpos"] * 3.95 / 4.2
    assert startup.figures(time, columns, 1e-6)["margin_mv"] == pytest.approx(50.0, abs=1.0)


JUNCTIONS = ("T above VHI", "VIN above VHI", "VNEG above B", "B above VIN", "T below VSS")


def plant_junction_biases(columns, biases):
    """One forward bias for each junction, each at its own sample."""
    plain = {name: values.copy() for name, values in columns.items()}
    at = dict(zip(JUNCTIONS, (20000, 25000, 30000, 35000, 37000)))
    columns["top"][at["T above VHI"]] = plain["vhi"][at["T above VHI"]] + biases[0]
    columns["vin"][at["VIN above VHI"]] = plain["vhi"][at["VIN above VHI"]] + biases[1]
    columns["bottom"][at["VNEG above B"]] = plain["vneg"][at["VNEG above B"]] - biases[2]
    columns["bottom"][at["B above VIN"]] = plain["vin"][at["B above VIN"]] + biases[3]
    columns["top"][at["T below VSS"]] = -biases[4]


@pytest.mark.parametrize("order", range(5))
def test_junction_forward_bias_takes_the_worst(order):
    time, columns = startup_case(2e-6, 2e-6)
    biases = np.roll([0.5, 0.3, 0.2, 0.25, 0.15], order)
    plant_junction_biases(columns, biases)
    assert startup.figures(time, columns, 1e-6)["junction_fwd_mv"] == pytest.approx(500.0, abs=0.1)


@pytest.mark.parametrize("junction", ["B above VIN", "T below VSS"])
def test_plate_junctions_count_with_their_sign(junction):
    # Only the named junction is forward-biased, by 0.45 V; the same excursion the other way is harmless
    time, columns = startup_case(2e-6, 2e-6)
    biases = [0.0] * 5
    biases[JUNCTIONS.index(junction)] = 0.45
    plant_junction_biases(columns, biases)
    assert startup.figures(time, columns, 1e-6)["junction_fwd_mv"] == pytest.approx(450.0, abs=0.1)

    time, columns = startup_case(2e-6, 2e-6)
    biases[JUNCTIONS.index(junction)] = -0.45
    plant_junction_biases(columns, biases)
    assert startup.figures(time, columns, 1e-6)["junction_fwd_mv"] < 120.0


def test_rail_that_never_settles_fails():
    time, columns = startup_case(2e-6, 2e-6)
    columns["vneg"][-1] = 0.0
    with pytest.raises(MeasureError, match="ends outside"):
        startup.figures(time, columns, 0.2e-6)
