from pathlib import Path

import pytest

from rc.table import LDO_FIGURES, TableError, figures, ldo_log_of, ldo_table, log_of, main, table

CASES = Path(__file__).resolve().parent / "cases"


def run(runs, view, corner, vpos, vneg, efficiency):
    path = log_of(runs, view, corner)
    path.parent.mkdir(parents=True)
    path.write_text(f"core_vpos = {vpos:e}\ncore_vneg = {vneg:e}\ncore_efficiency_pct = {efficiency:e}\n")


def ldo_run(runs, view, corner, vout):
    path = ldo_log_of(runs, view, corner)
    path.parent.mkdir(parents=True)
    path.write_text(f"vout_1ma            =  {vout:e} from=  1.500000e-05 to=  2.000000e-05\n")


def test_figures_reads_the_measures():
    found = figures(CASES / "rc_core_tt.log")
    assert found == {"core_vpos": 4.118777, "core_vneg": -1.944709, "core_efficiency_pct": 60.6162}


def test_figures_rejects_missing_log(tmp_path):
    with pytest.raises(TableError, match="No such file"):
        figures(tmp_path / "absent.log")


def test_figures_rejects_missing_measure():
    with pytest.raises(TableError, match="no core_efficiency_pct"):
        figures(CASES / "rc_core_missing.log")


def test_figures_rejects_garbled_number():
    with pytest.raises(TableError, match="core_vneg reads"):
        figures(CASES / "rc_core_garbled.log")


def test_table_gives_losses_with_their_signs(tmp_path):
    run(tmp_path, "c", "tt", 4.165, -1.976, 57.0)
    run(tmp_path, "rc", "tt", 4.080, -1.904, 56.3)
    text, misses = table(tmp_path, ["tt"])
    assert "| tt | capacitance only | 4.165 | -1.976 | 57.00 |" in text
    assert "| tt | resistance and capacitance | 4.080 | -1.904 | 56.30 |" in text
    assert "| tt | lost to resistance | 85 mV | 72 mV | 0.70 points |" in text
    assert misses == ["tt: VPOS loses 85 mV against the 20 mV aim", "tt: VNEG loses 72 mV against the 20 mV aim"]


def test_table_meets_the_aims_within_them(tmp_path):
    run(tmp_path, "c", "ff_hot", 4.089, -1.912, 59.1)
    run(tmp_path, "rc", "ff_hot", 4.075, -1.899, 58.3)
    text, misses = table(tmp_path, ["ff_hot"])
    assert "| ff_hot | lost to resistance | 14 mV | 13 mV | 0.80 points |" in text
    assert misses == []


def test_table_flags_efficiency_alone(tmp_path):
    run(tmp_path, "c", "tt", 4.1, -1.9, 60.0)
    run(tmp_path, "rc", "tt", 4.1, -1.9, 58.5)
    assert table(tmp_path, ["tt"])[1] == ["tt: efficiency loses 1.50 points against the 1 point aim"]


def test_main_fails_on_a_missing_run(tmp_path):
    run(tmp_path, "c", "tt", 4.1, -1.9, 60.0)
    with pytest.raises(SystemExit, match="rc table: .*rc_tt"):
        main(["--runs", str(tmp_path), "--corners", "tt"])


def test_main_prints_the_table(tmp_path, capsys):
    run(tmp_path, "c", "tt", 4.1, -1.9, 60.0)
    run(tmp_path, "rc", "tt", 4.09, -1.89, 59.9)
    ldo_run(tmp_path, "c", "tt", 2.2012)
    ldo_run(tmp_path, "rc", "tt", 2.2004)
    assert main(["--runs", str(tmp_path), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert "lost to resistance | 10 mV | 10 mV | 0.10 points" in out
    assert "| tt | lost to resistance | 0.8 mV |" in out


def test_ldo_figure_reads_the_measure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: .meas lines of an LDO bench run\n"
                   "vout_1ma            =  2.201222e+00 from=  1.500000e-05 to=  2.000000e-05\n")
    assert figures(log, LDO_FIGURES) == {"vout_1ma": 2.201222}


def test_ldo_figure_rejects_garbled_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_1ma            =  2.20x222e+00 from=  1.500000e-05 to=  2.000000e-05\n")
    with pytest.raises(TableError, match="vout_1ma reads"):
        figures(log, LDO_FIGURES)


def test_ldo_figure_rejects_missing_measure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: measure  vout_1ma  (AVG) : out of interval\n")
    with pytest.raises(TableError, match="no vout_1ma"):
        figures(log, LDO_FIGURES)


def test_ldo_table_gives_the_drop(tmp_path):
    ldo_run(tmp_path, "c", "ff_hot", 2.2031)
    ldo_run(tmp_path, "rc", "ff_hot", 2.1996)
    text = ldo_table(tmp_path, ["ff_hot"])
    assert "| ff_hot | capacitance only | 2.2031 |" in text
    assert "| ff_hot | resistance and capacitance | 2.1996 |" in text
    assert "| ff_hot | lost to resistance | 3.5 mV |" in text


def test_ldo_table_fails_on_a_missing_run(tmp_path):
    ldo_run(tmp_path, "c", "tt", 2.2012)
    with pytest.raises(TableError, match="ldo_rc_tt"):
        ldo_table(tmp_path, ["tt"])


def test_main_fails_without_the_ldo_runs(tmp_path):
    run(tmp_path, "c", "tt", 4.1, -1.9, 60.0)
    run(tmp_path, "rc", "tt", 4.09, -1.89, 59.9)
    with pytest.raises(SystemExit, match="rc table: .*ldo_c_tt"):
        main(["--runs", str(tmp_path), "--corners", "tt"])
