import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import restart
from measure.waveform import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 2 / 6e6


def restart_case(vpos_end=4.2, vneg_end=-2.0, enable=(2e-6, 3e-6)):
    """EN low between the two times (None for power-up), VIN back at 2.2 V 2 us after EN rises, rails settled
    with exponential tails, 5 mA pulses of 20 ns once per cycle into the pump, and the plates parked inside
    their wells with VHI on the higher of VIN and VPOS."""
    time = np.arange(0, 30e-6, 0.5e-9)
    columns = {"vdd": np.full_like(time, 3.3), "en": np.full_like(time, 1.8)}
    if enable:
        fall, rise = enable
        columns["en"][(time > fall) & (time < rise)] = 0.0
        on = np.clip(time - rise, 0, None)
        columns["vin"] = np.where(time < fall, 2.2, np.minimum(2.2, 1.1e6 * on))
    else:
        columns["vin"] = np.minimum(2.2, 0.2e6 * time)
    columns["iin"] = 5e-3 * (np.mod(time, PERIOD) < 20e-9)
    tail = np.exp(-time / 3e-6)
    columns["vpos"] = vpos_end + (4.4 - vpos_end) * tail
    columns["vneg"] = vneg_end + (-2.2 - vneg_end) * tail
    columns["vhi"] = np.maximum(columns["vin"], columns["vpos"])
    columns["top"] = columns["vin"].copy()
    columns["bottom"] = np.zeros_like(time)

    # The park lifts 0.2 us after EN rises (1 us into power-up), and the pump runs 1 us after that.
    release = enable[1] + 0.2e-6 if enable else 1e-6
    held = (time > enable[0]) & (time < release) if enable else time < release
    columns["park"] = np.where(held, 3.3, 0.0)
    columns["run"] = np.where(held | (time < release + 1e-6), 0.0, 3.3)
    return time, columns


def write(path, time, columns):
    lines = [" ".join(["time", *restart.COLUMNS])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *(columns[name] for name in restart.COLUMNS))]
    path.write_text("\n".join(lines) + "\n")
    return path


# MARGIN

@pytest.mark.parametrize("rails, expected", [((4.05, -2.1), 150.0), ((4.3, -1.95), 150.0), ((4.2, -1.7), -100.0)])
def test_margin_takes_the_smaller_rail_with_its_sign(rails, expected):
    time, columns = restart_case(*rails)
    assert restart.figures(time, columns, 1e-6, PERIOD)["margin_mv"] == pytest.approx(expected, abs=0.5)


# PUMP CURRENT

def test_cycle_mean_of_pulses_alone():
    time, columns = restart_case()
    found = restart.figures(time, columns, 1e-6, PERIOD)
    assert found["iin_peak_ma"] == pytest.approx(0.3, rel=0.04)
    assert found["iin_max_ma"] == pytest.approx(5.0)


@pytest.mark.parametrize("levels", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_crowbar_peak_takes_the_larger_in_either_order(levels):
    time, columns = restart_case()
    columns["iin"][(time > 4e-6) & (time < 5e-6)] += levels[0]
    columns["iin"][(time > 8e-6) & (time < 9e-6)] += levels[1]
    assert restart.figures(time, columns, 1e-6, PERIOD)["iin_peak_ma"] == pytest.approx(2.3, rel=0.02)


def test_current_back_into_vin_is_no_peak():
    time, columns = restart_case()
    columns["iin"][(time > 4e-6) & (time < 5e-6)] -= 2e-3
    assert restart.figures(time, columns, 1e-6, PERIOD)["iin_peak_ma"] == pytest.approx(0.3, rel=0.04)


def test_current_before_en_falls_is_left_out():
    time, columns = restart_case()
    columns["iin"][time < 1e-6] += 5e-3
    assert restart.figures(time, columns, 1e-6, PERIOD)["iin_peak_ma"] == pytest.approx(0.3, rel=0.04)


# JUNCTION BIAS

def test_junction_of_safe_plates_is_zero():
    time, columns = restart_case()
    assert restart.figures(time, columns, 1e-6, PERIOD)["junction_fwd_mv"] == pytest.approx(0.0, abs=0.01)


def test_bottom_plate_above_a_ramping_vin():
    time, columns = restart_case()
    boosts = (time > 3.5e-6) & (time < 4.5e-6) & (np.mod(time, PERIOD) > 0.5 * PERIOD)
    columns["bottom"][boosts] = columns["vpos"][boosts] - columns["vin"][boosts]
    # VPOS near 4.35 V at 3.5 us against VIN near 0.55 V puts B 3.25 V above VIN
    expected = 1e3 * np.max(columns["vpos"][boosts] - 2 * columns["vin"][boosts])
    found = restart.figures(time, columns, 1e-6, PERIOD)["junction_fwd_mv"]
    assert found == pytest.approx(expected, abs=1.0) and 3000 < found < 3500


@pytest.mark.parametrize("order", [("top", "bottom"), ("bottom", "top")])
def test_junction_takes_the_larger_in_either_order(order):
    time, columns = restart_case()
    early = (time > 10e-6) & (time < 10.02e-6)
    late = (time > 20e-6) & (time < 20.02e-6)
    top, bottom = (early, late) if order[0] == "top" else (late, early)

    # T 250 mV below VSS, and B 350 mV under VNEG
    columns["top"][top] = -0.25
    columns["bottom"][bottom] = columns["vneg"][bottom] - 0.35
    assert restart.figures(time, columns, 1e-6, PERIOD)["junction_fwd_mv"] == pytest.approx(350.0, abs=0.5)


def test_junction_counts_the_en_low_span():
    time, columns = restart_case()
    columns["top"][(time > 2.5e-6) & (time < 2.6e-6)] = -0.6
    assert restart.figures(time, columns, 1e-6, PERIOD)["junction_fwd_mv"] == pytest.approx(600.0, abs=0.5)


def test_vpos_above_vhi_counts():
    time, columns = restart_case()
    columns["vhi"][(time > 12e-6) & (time < 12.1e-6)] -= 0.42
    assert restart.figures(time, columns, 1e-6, PERIOD)["junction_fwd_mv"] == pytest.approx(420.0, abs=0.5)


# LOWEST VIN

def test_lowest_vin_after_restart_ignores_en_low_and_ramp():
    time, columns = restart_case()
    columns["vin"][(time > 6e-6) & (time < 6.1e-6)] = 1.9
    assert restart.figures(time, columns, 1e-6, PERIOD)["vin_min_mv"] == pytest.approx(1900.0, abs=0.5)


@pytest.mark.parametrize("dips", [(1.9, 1.7), (1.7, 1.9)])
def test_lowest_vin_at_power_up_takes_the_deeper_dip(dips):
    time, columns = restart_case(enable=None)
    columns["vin"][(time > 14e-6) & (time < 14.1e-6)] = dips[0]
    columns["vin"][(time > 20e-6) & (time < 20.1e-6)] = dips[1]
    assert restart.figures(time, columns, 1e-6, PERIOD)["vin_min_mv"] == pytest.approx(1700.0, abs=0.5)


def test_lowest_vin_counts_from_the_release():
    time, columns = restart_case()
    columns["vin"][(time > 1e-6) & (time < 1.1e-6)] = 1.2
    columns["vin"][(time > 9e-6) & (time < 9.1e-6)] = 1.95
    assert restart.figures(time, columns, 1e-6, PERIOD)["vin_min_mv"] == pytest.approx(1950.0, abs=0.5)


# PUMP ENABLE

def test_enable_rises_once_per_start():
    time, columns = restart_case()
    assert restart.figures(time, columns, 1e-6, PERIOD)["enable_rises"] == 1.0


def test_enable_that_rises_twice_counts_two():
    time, columns = restart_case()
    columns["run"][(time > 12e-6) & (time < 12.5e-6)] = 0.0
    assert restart.figures(time, columns, 1e-6, PERIOD)["enable_rises"] == 2.0


def test_enable_on_a_ramping_supply_counts_once():
    time, columns = restart_case(enable=None)
    columns["vdd"] = np.minimum(3.3, 0.4e6 * time)
    ripple = 0.05 * np.sin(2 * np.pi * time / 2e-9)
    columns["run"] = np.where(time > 2e-6, columns["vdd"] + ripple, 0.0)
    columns["park"] = np.where(time < 1e-6, columns["vdd"], 0.0)
    assert restart.figures(time, columns, 1e-6, PERIOD)["enable_rises"] == 1.0


def test_enable_that_never_rises_fails():
    time, columns = restart_case()
    columns["run"][:] = 0.0
    with pytest.raises(MeasureError, match="RUN never rises"):
        restart.figures(time, columns, 1e-6, PERIOD)


def test_park_that_never_lifts_fails():
    time, columns = restart_case()
    columns["park"][:] = 3.3
    with pytest.raises(MeasureError, match="never released"):
        restart.figures(time, columns, 1e-6, PERIOD)


def test_en_rising_once_from_low_is_a_start():
    time, columns = restart_case()
    columns["en"][time < 3e-6] = 0.0
    assert restart.figures(time, columns, 1e-6, PERIOD)["margin_mv"] == pytest.approx(200.0, abs=0.5)


def test_en_that_ends_low_fails():
    time, columns = restart_case()
    columns["en"][time > 25e-6] = 0.0
    with pytest.raises(MeasureError, match="falls 2 and rises 1|ends low"):
        restart.figures(time, columns, 1e-6, PERIOD)


def test_vin_that_never_recovers_fails():
    time, columns = restart_case()
    columns["vin"] = np.minimum(columns["vin"], 1.8)
    with pytest.raises(MeasureError, match="never reaches 2.0 V"):
        restart.figures(time, columns, 1e-6, PERIOD)


# BAD INPUT

def test_two_restarts_fail():
    time, columns = restart_case()
    columns["en"][(time > 10e-6) & (time < 11e-6)] = 0.0
    with pytest.raises(MeasureError, match="falls 2 and rises 2"):
        restart.figures(time, columns, 1e-6, PERIOD)


def test_en_that_never_rises_fails():
    time, columns = restart_case()
    columns["en"][:] = 0.0
    with pytest.raises(MeasureError, match="never rises"):
        restart.figures(time, columns, 1e-6, PERIOD)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        read(CASES / "restart_garbled.txt", restart.COLUMNS)


def test_file_without_the_plates_fails():
    with pytest.raises(MeasureError, match="6 columns, expected 11"):
        read(CASES / "restart_no_plates.txt", restart.COLUMNS)


def test_command_reads_the_file_and_fails_without_it(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "measure.restart"], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0 and "restart.txt" in done.stderr

    time, columns = restart_case(4.05, -2.1)
    write(tmp_path / "restart.txt", time[::10], {name: wave[::10] for name, wave in columns.items()})
    done = subprocess.run([sys.executable, "-m", "measure.restart"], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0
    assert "margin_mv = 150" in done.stdout
