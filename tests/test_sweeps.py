from pathlib import Path

import pytest

from model import simulate, sweeps
from sizing import characterise, size

CASES = Path(__file__).parent / "cases"


def point(efficiency, vpos=4.1, vneg=-2.0, ripple=80.0, frequency=6e6, width=1.0):
    return {"corner": "tt", "f_hz": frequency, "width": width, "vpos": vpos, "vneg": vneg,
            "efficiency_pct": efficiency, "ripple_mv": ripple, "iin_ua": 250.0}


# OPTIMUM PICKER

def test_optimum_takes_the_more_efficient_point_in_either_order():
    low, high = point(55.0, frequency=4e6), point(61.0, frequency=5e6)
    assert sweeps.optimum([low, high]) is high
    assert sweeps.optimum([high, low]) is high


def test_optimum_skips_points_that_miss_a_row():
    passing = point(55.0)
    misses = [point(80.0, vpos=3.89), point(79.0, vneg=-1.79), point(78.0, ripple=100.5)]
    assert sweeps.optimum([passing, *misses]) is passing
    assert sweeps.optimum([*reversed(misses), passing]) is passing


def test_rows_hold_at_their_limits_and_read_the_sign_of_vneg():
    assert sweeps.meets(point(50.0, vpos=3.9, vneg=-1.8, ripple=100.0))
    assert sweeps.missed_rows(point(50.0, vneg=1.9)) == ["vneg"]
    assert sweeps.missed_rows(point(50.0, vpos=3.8, ripple=120.0)) == ["vpos", "ripple"]


def test_optimum_fails_when_no_point_meets_the_rows():
    with pytest.raises(sweeps.SweepError, match="no point"):
        sweeps.optimum([point(60.0, vpos=3.5), point(70.0, ripple=150.0)])


# FREQUENCY AND WIDTH MARKERS

def test_complete_charging_is_one_over_18_4_ron_cf_and_follows_width():
    blocks = {"r_s1_ohm": 50.0, "r_s4_ohm": 50.0, "c_f_f": 100e-12}
    assert sweeps.charging_frequency(blocks) == pytest.approx(10.87e6, rel=1e-3)
    assert sweeps.charging_frequency(blocks, width=2.0) == pytest.approx(21.74e6, rel=1e-3)
    assert sweeps.charging_frequency(blocks | {"r_s4_ohm": 150.0}) == pytest.approx(5.435e6, rel=1e-3)


def test_ripple_bound_on_200_pf_at_50_ua():
    # 1.5 x 50 uA / (100 mV x 200 pF)
    assert sweeps.ripple_floor({"c_pos_f": 200e-12}) == pytest.approx(3.75e6, rel=1e-6)
    assert sweeps.ripple_floor({"c_pos_f": 100e-12}) == pytest.approx(7.5e6, rel=1e-6)


def test_sized_optimum_as_a_factor_of_the_drawn_s4():
    devices = characterise.Devices(
        resistance_width={name: 4000.0 for name in ("s1n", "s1p", "s2", "s3", "s4", "s5", "s6")},
        gate_energy={name: 1e-14 for name in ("s1n", "s1p", "s2", "s3", "s4", "s5", "s6")},
        mim_density=2e-15,
        gate_charge={name: 2e-15 for name in ("s1n", "s1p", "s2", "s3", "s4", "s5", "s6")},
        shifter_charge={"pos": 0.1e-12, "neg": 0.1e-12})
    solved = size.solve(devices, characterise.Corner(), 120e-12, 1.0)

    # E = (200 uA)^2 (2 x 6000 + 8000 + 16000) / 4, Gamma = 4.5e-14 J/um / (9.2 x 6000 Ohm um x 120 pF)
    expected = (3.6e-4 / (2 * 4.5e-14 / (9.2 * 6000 * 120e-12))) ** (1 / 3)
    assert solved["optimum_um"] == pytest.approx(expected, rel=1e-9)
    assert sweeps.optimum_factor(solved) == pytest.approx(expected / size.DRAWN_WIDTHS["s4"], rel=1e-9)
    assert sweeps.optimum_factor({"optimum_um": 0.5 * size.DRAWN_WIDTHS["s4"]}) == pytest.approx(0.5)


# GRID AND PRINTOUT

def test_grid_holds_the_drawn_point_and_its_ends():
    assert len(sweeps.FREQUENCIES) == 21
    assert (sweeps.FREQUENCIES[0], sweeps.FREQUENCIES[-1]) == (2e6, 12e6)
    assert 6e6 in sweeps.FREQUENCIES
    assert len(sweeps.WIDTHS) == 17
    assert (sweeps.WIDTHS[0], sweeps.WIDTHS[-1]) == (0.25, 4.0)
    assert 1.0 in sweeps.WIDTHS
    assert sweeps.WIDTHS[9] / sweeps.WIDTHS[8] == pytest.approx(2 ** 0.25)
    assert sweeps.LOADS[-1] == pytest.approx(150e-6)


def test_drawn_point_is_found_and_its_absence_fails():
    rows = [point(50.0, frequency=5.5e6), point(52.0), point(54.0, width=sweeps.WIDTHS[9])]
    assert sweeps.drawn_point(rows, "tt") is rows[1]
    with pytest.raises(sweeps.SweepError, match="not on the grid"):
        sweeps.drawn_point(rows[:1], "tt")


def test_frequency_ranges_join_neighbours_only():
    assert sweeps.frequency_ranges([5e6, 2e6, 3e6, 2.5e6]) == "2 to 3, 5 MHz"
    assert sweeps.frequency_ranges([12e6]) == "12 MHz"
    assert sweeps.frequency_ranges([]) == "none"


def test_titles_name_the_source_of_the_figures():
    bench = {"tt": Path("build/sweeps/tt/spec/model/tt/parameters.json"),
             "ff_hot": Path("build/sweeps/ff_hot/spec/model/ff_hot/parameters.json")}
    assert sweeps.source_line(bench) == "tt and ff_hot from the model bench's parameters.json"
    guessed = {"tt": CASES / "sweeps_parameters.json"}
    assert sweeps.source_line(guessed) == "tt from sweeps_parameters.json, not the model bench"
    crossed = {"ff_hot": Path("build/sweeps/tt/spec/model/tt/parameters.json")}
    assert "not the model bench" in sweeps.source_line(crossed)


# BLOCK FIGURES

def test_block_figures_are_read():
    blocks = sweeps.read_blocks(CASES / "sweeps_parameters.json")
    assert set(blocks) == set(sweeps.BLOCK_FIGURES)
    assert blocks["r_s4_ohm"] == 35.0 and blocks["c_pos_f"] == 200e-12


def test_a_charge_residual_below_zero_is_read(tmp_path):
    residual = tmp_path / "parameters.json"
    residual.write_text((CASES / "sweeps_parameters.json").read_text().replace('"q_b_c": 0.0', '"q_b_c": -5.8e-14'))
    assert sweeps.read_blocks(residual)["q_b_c"] == -5.8e-14


@pytest.mark.parametrize("name, message", [
    ("sweeps_garbled.json", "not JSON"),
    ("sweeps_no_r_s4.json", "no r_s4_ohm"),
    ("sweeps_nan_cf.json", "c_f_f .* not a finite number"),
    ("sweeps_absent.json", "No such file"),
])
def test_bad_block_figures_fail(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_blocks(CASES / name)


def test_text_and_negative_figures_fail(tmp_path):
    text = (CASES / "sweeps_parameters.json").read_text()
    worded = tmp_path / "worded.json"
    worded.write_text(text.replace('"r_s1_ohm": 30.0', '"r_s1_ohm": "30 Ohm"'))
    with pytest.raises(sweeps.SweepError, match="r_s1_ohm"):
        sweeps.read_blocks(worded)
    negative = tmp_path / "negative.json"
    negative.write_text(text.replace('"r_s2_ohm": 40.0', '"r_s2_ohm": -40.0'))
    with pytest.raises(sweeps.SweepError, match="r_s2_ohm .* out of range"):
        sweeps.read_blocks(negative)
    listed = tmp_path / "listed.json"
    listed.write_text("[1, 2]\n")
    with pytest.raises(sweeps.SweepError, match="not a table"):
        sweeps.read_blocks(listed)


def test_command_fails_on_missing_parameters(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        sweeps.main(["--blocks", f"tt={tmp_path / 'parameters.json'}", "--out", str(tmp_path)])
    assert stop.value.code != 0 and "No such file" in str(stop.value.code)
    with pytest.raises(SystemExit) as stop:
        sweeps.main(["--blocks", f"ff_hot={CASES / 'sweeps_parameters.json'}", "--out", str(tmp_path)])
    assert "needs tt" in str(stop.value.code)


# MODEL RUNS

def test_pool_keeps_the_order_of_its_points(tmp_path):
    compiled = simulate.compile_model(tmp_path)
    blocks = sweeps.read_blocks(CASES / "sweeps_parameters.json")
    points = [("tt", blocks, 50e-6, 6e6, 1.0), ("tt", blocks, 50e-6, 3e6, 0.5), ("tt", blocks, 100e-6, 9e6, 2.0)]
    pooled = sweeps.run_points(compiled, points, jobs=3)
    for (_, _, load, frequency, width), found in zip(points, pooled):
        assert found == simulate.run(compiled, sweeps.bench.model_inputs(blocks, load, frequency, width))
    assert len({found["vpos"] for found in pooled}) == 3


def test_a_failed_model_run_names_its_point(monkeypatch):
    def fail(compiled, parameters):
        raise simulate.ModelError("the model failed")
    monkeypatch.setattr(simulate, "run", fail)
    blocks = sweeps.read_blocks(CASES / "sweeps_parameters.json")
    with pytest.raises(sweeps.SweepError, match="tt at 4.5 MHz, width 0.500, 50 uA"):
        sweeps.run_points(None, [("tt", blocks, 50e-6, 4.5e6, 0.5)], jobs=1)
