import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import extract
from model.extract import ExtractError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FCLK = 6e6
OMEGA = 2 * math.pi * FCLK
VIN = 2.2


def log(found):
    """An ngspice printout of the given values, as print and .meas write them."""
    lines = ["Note: Compatibility modes selected: hs a", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:.10e}" for name, value in found.items()]
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


def parsed(found, names):
    return extract.values(log(found), names)


# LDO

def ldo_values(g=8e-3, c=400e-12, none=2.2, full=2.199, pump=2.1995):
    impedance = 1 / complex(g, OMEGA * c)
    return {"ldo_none_v": none, "ldo_pump_v": pump, "ldo_full_v": full,
            "ldo_z_real": impedance.real, "ldo_z_imag": impedance.imag, "ldo_frequency": FCLK}


def test_ldo_admittance_gives_back_g_and_c():
    figures = extract.ldo_figures(parsed(ldo_values(g=8e-3, c=400e-12), extract.LDO_VALUES), FCLK)
    assert figures["g_ldo_s"] == pytest.approx(8e-3, rel=1e-6)
    assert figures["c_ldo_f"] == pytest.approx(400e-12, rel=1e-6)
    assert figures["vin_set_v"] == 2.2
    assert figures["vin_v"] == 2.1995
    assert figures["r_ldo_ohm"] == pytest.approx(2.0, rel=1e-6)


def test_ldo_inductive_node_fails():
    values = ldo_values()
    values["ldo_z_imag"] = -values["ldo_z_imag"]
    with pytest.raises(ExtractError, match="c_ldo_f"):
        extract.ldo_figures(parsed(values, extract.LDO_VALUES), FCLK)


def test_ldo_rising_output_under_load_fails():
    with pytest.raises(ExtractError, match="r_ldo_ohm"):
        extract.ldo_figures(parsed(ldo_values(none=2.199, full=2.2), extract.LDO_VALUES), FCLK)


def test_ldo_ac_point_off_the_clock_fails():
    values = ldo_values()
    values["ldo_frequency"] = 2 * FCLK
    with pytest.raises(ExtractError, match="AC point"):
        extract.ldo_figures(parsed(values, extract.LDO_VALUES), FCLK)


def test_ldo_printout_of_a_run():
    figures = extract.ldo_figures(extract.values((CASES / "model_ldo.log").read_text(), extract.LDO_VALUES), FCLK)
    impedance = complex(6.2649481647e01, -5.684397066e01)
    assert figures["vin_v"] == 2.2015695939
    assert figures["r_ldo_ohm"] == pytest.approx((2.2017769546 - 2.2014311179) / 500e-6, rel=1e-9)
    assert figures["g_ldo_s"] == pytest.approx((1 / impedance).real, rel=1e-9)
    assert figures["c_ldo_f"] == pytest.approx(210.7e-12, rel=1e-3)


# CAPACITANCES

def cap_values(flying=120e-12, top=0.3e-12, bottom=1.5e-12, pos=200e-12, neg=190e-12):
    """Imaginary source currents at 1 V, signed as ngspice gives them: into the source's + node from the circuit."""
    return {
        "top_t_imag": -OMEGA * (flying + top), "top_b_imag": OMEGA * flying,
        "bottom_t_imag": OMEGA * flying, "bottom_b_imag": -OMEGA * (flying + bottom),
        "pos_imag": -OMEGA * pos, "neg_imag": -OMEGA * neg, "caps_frequency": FCLK,
    }


def test_caps_known_answer():
    figures = extract.cap_figures(parsed(cap_values(), extract.CAP_VALUES), FCLK)
    expected = {"c_f_f": 120e-12, "c_t_f": 0.3e-12, "c_b_f": 1.5e-12, "c_pos_f": 200e-12, "c_neg_f": 190e-12}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name


def test_caps_source_sign_swapped_fails():
    values = {name: -value if name != "caps_frequency" else value for name, value in cap_values().items()}
    with pytest.raises(ExtractError):
        extract.cap_figures(parsed(values, extract.CAP_VALUES), FCLK)


@pytest.mark.parametrize("larger", ["top_b_imag", "bottom_t_imag"])
def test_caps_transfer_readings_must_agree(larger):
    values = cap_values()
    values[larger] *= 1.05
    with pytest.raises(ExtractError, match="Cf reads"):
        extract.cap_figures(parsed(values, extract.CAP_VALUES), FCLK)


@pytest.mark.parametrize("name, plate", [("top_t_imag", "c_t_f"), ("bottom_b_imag", "c_b_f")])
def test_caps_plate_below_cf_fails(name, plate):
    values = cap_values()
    values[name] = -OMEGA * 119e-12
    with pytest.raises(ExtractError, match=plate):
        extract.cap_figures(parsed(values, extract.CAP_VALUES), FCLK)


def test_caps_printout_of_a_run():
    figures = extract.cap_figures(extract.values((CASES / "model_caps.log").read_text(), extract.CAP_VALUES), FCLK)
    assert figures["c_f_f"] == pytest.approx(4.7174043066e-03 / OMEGA, rel=1e-9)
    assert figures["c_t_f"] == pytest.approx((4.725951258e-03 - 4.7174043066e-03) / OMEGA, rel=1e-6)
    assert figures["c_pos_f"] == pytest.approx(7.843109283e-03 / OMEGA, rel=1e-9)


def test_caps_stepping_note_is_no_error():
    text = (CASES / "model_caps_gmin.log").read_text()
    extract.check_log("caps.sp", text)
    assert extract.cap_figures(extract.values(text, extract.CAP_VALUES), FCLK)["c_f_f"] > 100e-12


def test_caps_garbled_value_fails():
    with pytest.raises(ExtractError, match="pos_imag"):
        extract.values((CASES / "model_caps_garbled.log").read_text(), extract.CAP_VALUES)


# SWITCHES

RESISTANCES = {"s1": 40.0, "s2": 80.0, "s3": 120.0, "s4": 45.0, "s5": 160.0, "s6": 55.0}


def switch_values(resistances=RESISTANCES, drift=None):
    values = {}
    for switch, sign in extract.SWITCHES.items():
        current = sign * extract.DROP / resistances[switch]
        values[f"{switch}_current"] = current
        values[f"{switch}_early"] = current
        values[f"{switch}_late"] = current
    if drift:
        switch, change = drift
        values[f"{switch}_late"] *= 1 + change
    return values


def test_switch_resistance_of_known_resistors():
    figures = extract.switch_figures(parsed(switch_values(), extract.SWITCH_VALUES))
    for switch, resistance in RESISTANCES.items():
        assert figures[f"r_{switch}_ohm"] == pytest.approx(resistance, rel=1e-9)


@pytest.mark.parametrize("switch", list(extract.SWITCHES))
def test_switch_current_the_wrong_way_fails(switch):
    values = switch_values()
    for part in ("current", "early", "late"):
        values[f"{switch}_{part}"] *= -1
    with pytest.raises(ExtractError, match=switch):
        extract.switch_figures(parsed(values, extract.SWITCH_VALUES))


@pytest.mark.parametrize("change", [0.05, -0.05])
def test_switch_current_still_moving_fails(change):
    with pytest.raises(ExtractError, match="s2 current still moves"):
        extract.switch_figures(parsed(switch_values(drift=("s2", change)), extract.SWITCH_VALUES))


def test_switch_small_drift_passes():
    figures = extract.switch_figures(parsed(switch_values(drift=("s2", 0.005)), extract.SWITCH_VALUES))
    assert figures["r_s2_ohm"] == pytest.approx(80.0)


def test_switch_printout_of_a_run():
    text = (CASES / "model_switches.log").read_text()
    figures = extract.switch_figures(extract.values(text, extract.SWITCH_VALUES))
    assert figures["r_s1_ohm"] == pytest.approx(0.02 / 3.146233e-04, rel=1e-9)
    assert figures["r_s6_ohm"] == pytest.approx(0.02 / 4.303809e-04, rel=1e-9)


def test_switch_missing_measure_fails():
    with pytest.raises(ExtractError, match="s6_current"):
        extract.values((CASES / "model_switches_missing.log").read_text(), extract.SWITCH_VALUES)


# CHARGE PER CYCLE

def drive_values(clk=10e-6, core=20e-6, pos=15e-6, link=5e-6, neg=12e-6):
    """Integrals over two two-period cycles of sources with the given mean draws. The link's draw is spread over
    the three T sources with the plates' capacitive charge, which cancels over the window."""
    window = 2 * 2 / FCLK
    swing = 1e-12
    return {
        "clk_integral": -clk * window, "core_integral": -core * window,
        "pos_integral": -pos * window, "neg_integral": neg * window,
        "t_charge_integral": -swing, "t_boost_integral": -link * window + 3 * swing, "t_invert_integral": -2 * swing,
        "b_charge_integral": swing, "b_boost_integral": -3 * swing, "b_invert_integral": 2 * swing,
    }


def test_charge_per_cycle_from_mean_currents():
    figures = extract.charge_figures(parsed(drive_values(), extract.DRIVE_VALUES))
    cycle = 2 / FCLK
    assert figures["q_clk_c"] == pytest.approx(10e-6 * cycle, rel=1e-6)
    assert figures["q_vin_c"] == pytest.approx(20e-6 * cycle, rel=1e-6)
    assert figures["q_pos_c"] == pytest.approx((15e-6 + 5e-6) * cycle, rel=1e-6)
    assert figures["q_neg_c"] == pytest.approx(12e-6 * cycle, rel=1e-6)
    assert figures["q_b_c"] == pytest.approx(0, abs=1e-20)


def test_charge_vneg_drawn_the_wrong_way_fails():
    with pytest.raises(ExtractError, match="q_neg_c"):
        extract.charge_figures(parsed(drive_values(neg=-12e-6), extract.DRIVE_VALUES))


def test_charge_printout_of_a_run():
    text = (CASES / "model_drive.log").read_text()
    figures = extract.charge_figures(extract.values(text, extract.DRIVE_VALUES))
    plate = 5.46799e-13 - 5.12338e-12 + 1.07170e-12
    assert figures["q_pos_c"] == pytest.approx((9.22233e-12 - plate) / 2, rel=1e-6)
    assert figures["q_neg_c"] == pytest.approx(9.54507e-12 / 2, rel=1e-6)


def test_charge_run_stopped_early_fails():
    with pytest.raises(ExtractError, match="Timestep too small"):
        extract.check_log("drive.sp", (CASES / "model_drive_timestep.log").read_text())


# DEAD TIME

PERIOD = 1 / FCLK
EDGE = 0.4e-9


def phase_text(gaps, order=("p1", "p2", "p1", "p3"), stop=8 * PERIOD, overlap=None):
    """Phases in the given order, each starting a gap after the previous one ends, with linear edges of EDGE.
    Each phase ends half a period after the previous phase ended, as CLK sets it."""
    events = {name: [] for name in ("p1", "p2", "p3")}
    fall = 0.2 * PERIOD
    index = 0
    while fall < stop + PERIOD:
        name = order[index % len(order)]
        rise = fall + gaps[index % len(gaps)]
        if overlap is not None and index == overlap:
            rise = fall - 1e-9
        fall = fall + PERIOD / 2
        events[name].append((rise, fall))
        index += 1
    time = np.arange(0, stop, 0.02e-9)
    lines = ["time v(p1) v(p2) v(p3)"]
    waves = []
    for name in ("p1", "p2", "p3"):
        wave = np.zeros_like(time)
        for rise, fall in events[name]:
            up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
            down = np.clip((fall - time) / EDGE + 0.5, 0, 1)
            wave = np.maximum(wave, VIN * np.minimum(up, down))
        waves.append(wave)
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, *waves)]
    return "\n".join(lines) + "\n"


GAPS = [3e-9, 4e-9, 5e-9, 6e-9]


@pytest.mark.parametrize("order", [("p1", "p2", "p1", "p3"), ("p1", "p3", "p1", "p2"), ("p2", "p1", "p3", "p1")])
def test_gap_mean_of_unequal_gaps(order):
    figures = extract.gap_figure(phase_text(GAPS, order), VIN, 4 * PERIOD, 8 * PERIOD)
    assert figures["t_gap_s"] == pytest.approx(4.5e-9, abs=0.01e-9)


def test_gaps_each_one():
    time, phases = extract.table(phase_text(GAPS), ("p1", "p2", "p3"))
    gaps = extract.phase_gaps(time, phases, VIN / 2, 4 * PERIOD, 8 * PERIOD)
    assert len(gaps) == 8
    assert sorted(gaps) == pytest.approx(sorted(GAPS * 2), abs=0.01e-9)


def test_gap_wrong_order_fails():
    with pytest.raises(ExtractError, match="phase order"):
        extract.gap_figure(phase_text(GAPS, ("p1", "p2", "p1", "p2")), VIN, 4 * PERIOD, 8 * PERIOD)


def test_gap_overlap_fails():
    with pytest.raises(ExtractError):
        extract.gap_figure(phase_text(GAPS, overlap=10), VIN, 4 * PERIOD, 8 * PERIOD)


def test_gap_short_run_fails():
    with pytest.raises(ExtractError, match="phase ends"):
        extract.gap_figure(phase_text(GAPS, stop=6 * PERIOD), VIN, 4 * PERIOD, 8 * PERIOD)


def test_gap_garbled_waveform_fails():
    with pytest.raises(ExtractError, match="ragged|not numbers"):
        extract.table((CASES / "model_phases_garbled.txt").read_text(), ("p1", "p2", "p3"))


# PRINTOUT AND RUNS

def test_value_printed_twice_fails():
    text = log({"ldo_none_v": 2.2}) + "ldo_none_v = 2.3\n"
    with pytest.raises(ExtractError, match="twice"):
        extract.values(text, ("ldo_none_v",))


def test_value_not_finite_fails():
    with pytest.raises(ExtractError, match="ldo_none_v"):
        extract.values("ldo_none_v = nan\n", ("ldo_none_v",))


def test_error_line_fails():
    with pytest.raises(ExtractError, match="no such vector"):
        extract.check_log("caps.sp", "Error: no such vector i(vtop_t)\n")


def test_deck_order():
    text = extract.deck_text("switches.sp", "header.spice", "cells.spice", {"vin": 2.2, "drop": 0.02})
    lines = text.split("\n")
    assert lines[0].startswith("Switch on-resistance")
    assert lines[1] == f".include {Path('header.spice').resolve()}"
    assert lines[2] == f".include {Path('cells.spice').resolve()}"
    assert not any("pump_core.spice" in line for line in lines)
    options = lines.index(".options method=gear reltol=1e-4 klu")
    assert lines.index(".param vin=2.2") < options < lines.index("xcore vin 0 vpos vneg p1 p2 p3 p1 p3 top pump_core")
    assert lines[-2:] == [".end", ""]


def fake_run(tmp_path, code, printed):
    logfile = tmp_path / "fake.log"
    with open(logfile, "w") as output:
        process = subprocess.Popen([sys.executable, "-c", f"print({printed!r}); raise SystemExit({code})"],
                                   stdout=output, stderr=subprocess.STDOUT)
    return extract.Run("fake.sp", process, logfile)


def test_run_exit_code_fails(tmp_path):
    with pytest.raises(ExtractError, match="exited with 3"):
        extract.finish(fake_run(tmp_path, 3, "x = 1"))


def test_run_error_printed_fails(tmp_path):
    with pytest.raises(ExtractError, match="aborted"):
        extract.finish(fake_run(tmp_path, 0, "run simulation(s) aborted"))


def test_run_clean_gives_its_log(tmp_path):
    assert "x = 1" in extract.finish(fake_run(tmp_path, 0, "x = 1"))
