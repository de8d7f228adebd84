import pytest

from measure.waveform import MeasureError
from model import bench, simulate

FREQUENCY = 6e6
GAP = 4e-9
LOAD = 50e-6
CF = 120e-12
COUT = 200e-12
VIN = 2.2


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return simulate.compile_model(tmp_path_factory.mktemp("model"))


def ideal(**changes):
    """Near-ideal switches, no parasitics or drive, VIN held by a huge C_LDO."""
    parameters = {
        "f_clk_hz": FREQUENCY, "t_gap_s": GAP,
        **{f"r_s{index}_ohm": 0.01 for index in range(1, 7)},
        "c_f_f": CF, "c_t_f": 0.0, "c_b_f": 0.0, "c_pos_f": COUT, "c_neg_f": COUT, "c_ldo_f": 1.0,
        "q_vin_c": 0.0, "q_pos_c": 0.0, "q_neg_c": 0.0,
        "vin_set_v": VIN, "r_ldo_ohm": 0.0, "g_ldo_s": 0.0,
        "i_pos_a": LOAD, "i_neg_a": LOAD,
        "vin_start_v": VIN, "vpos_start_v": 2 * VIN, "vneg_start_v": -VIN, "vcf_start_v": VIN,
        "settle_cycles": 300, "window_cycles": 30,
    }
    parameters.update(changes)
    return parameters


def output_drop(load):
    """Mean drop below the ideal rail with instant transfer: Cf ends its delivery phase 2TI below VIN, then the
    load alone discharges Cout for 2T - t_on, and Cf with Cout in parallel for t_on."""
    period = 1 / FREQUENCY
    on = period / 2 - GAP
    delivered = 2 * period * load / CF
    rest = 2 * period - on
    return delivered + (load * rest ** 2 / (2 * COUT) - load * on ** 2 / (2 * (CF + COUT))) / (2 * period)


def test_ideal_rails_without_load(compiled):
    found = simulate.run(compiled, ideal(i_pos_a=0.0, i_neg_a=0.0, q_vin_c=1e-12))
    assert found["vpos"] == pytest.approx(2 * VIN, abs=1e-6)
    assert found["vneg"] == pytest.approx(-VIN, abs=1e-6)


def test_transfer_drop_at_50ua(compiled):
    found = simulate.run(compiled, ideal())
    drop = output_drop(LOAD)
    assert drop == pytest.approx(0.162, abs=0.001)
    assert found["vpos"] == pytest.approx(2 * VIN - drop, abs=0.5e-3)
    assert found["vneg"] == pytest.approx(-VIN + drop, abs=0.5e-3)


def test_vin_draw_and_efficiency(compiled):
    """VPOS takes its charge twice from VIN (boost, then recharge) and VNEG once, so VIN gives 3I."""
    found = simulate.run(compiled, ideal())
    assert found["iin_ua"] == pytest.approx(3e6 * LOAD, rel=1e-3)
    expected = (2 * VIN - output_drop(LOAD) + VIN - output_drop(LOAD)) / (3 * VIN)
    assert found["efficiency_pct"] == pytest.approx(100 * expected, abs=0.05)


def test_drive_charge_loads_its_own_rail(compiled):
    """Gate charge per two-period cycle acts as a mean current Q f / 2 on its rail and on that rail alone."""
    charge = 2 * LOAD / FREQUENCY
    found = simulate.run(compiled, ideal(i_pos_a=0.0, i_neg_a=0.0, q_pos_c=charge))
    assert found["vpos"] == pytest.approx(2 * VIN - output_drop(LOAD), abs=0.5e-3)
    assert found["vneg"] == pytest.approx(-VIN, abs=1e-6)
    found = simulate.run(compiled, ideal(i_pos_a=0.0, i_neg_a=0.0, q_neg_c=charge))
    assert found["vneg"] == pytest.approx(-VIN + output_drop(LOAD), abs=0.5e-3)
    assert found["vpos"] == pytest.approx(2 * VIN, abs=1e-6)


def test_switch_resistance_lowers_vpos(compiled):
    fast = simulate.run(compiled, ideal())
    slow = simulate.run(compiled, ideal(r_s2_ohm=200.0, r_s5_ohm=200.0))
    assert slow["vpos"] < fast["vpos"] - 0.01
    assert slow["vneg"] == pytest.approx(fast["vneg"], abs=1e-4)


def test_ldo_droop_and_load_line(compiled):
    """With a 1 Ohm load line the mean VIN sits 150 uA x 1 Ohm below the set point, and C_LDO droops."""
    found = simulate.run(compiled, ideal(c_ldo_f=400e-12, g_ldo_s=0.01, r_ldo_ohm=1.0))
    assert found["vin"] == pytest.approx(VIN - 150e-6, abs=0.3e-3)
    assert 5 < found["vin_droop_mv"] < 60


def test_missing_parameter_fails(compiled):
    parameters = ideal()
    del parameters["c_b_f"]
    with pytest.raises(simulate.ModelError, match="c_b_f"):
        simulate.run(compiled, parameters)
    with pytest.raises(simulate.ModelError, match="finite"):
        simulate.run(compiled, ideal(c_f_f=float("nan")))
    with pytest.raises(simulate.ModelError, match="no power"):
        simulate.run(compiled, ideal(i_pos_a=0.0, i_neg_a=0.0))


def test_printout_parsing():
    text = "\n".join(f"{name} = 1.5e+00" for name in simulate.FIGURES)
    assert simulate.parse(text)["vpos"] == 1.5
    with pytest.raises(simulate.ModelError, match="ripple_mv"):
        simulate.parse(text.replace("ripple_mv", "ripple"))
    with pytest.raises(simulate.ModelError, match="nan"):
        simulate.parse(text.replace("vpos = 1.5e+00", "vpos = nan"))
    with pytest.raises(simulate.ModelError, match="twice"):
        simulate.parse(text + "\nvneg = 2.0")


def test_error_is_absolute_in_both_orders():
    transistors = {"vpos": 4.0, "vneg": -2.0, "efficiency_pct": 57.0}
    model = {"vpos": 4.1, "vneg": -1.9, "efficiency_pct": 55.0, "ripple_mv": 80.0, "vin_droop_mv": 20.0}
    above = bench.agreement(model, transistors)["vpos_error_pct"]
    below = bench.agreement({**model, "vpos": 3.9}, transistors)["vpos_error_pct"]
    assert above == pytest.approx(2.5)
    assert below == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        bench.agreement(model, {**transistors, "vpos": 0.0})


def test_width_scaling():
    blocks = {
        "vin_v": 2.2, "t_gap_s": 4e-9, **{f"r_s{index}_ohm": 10.0 * index for index in range(1, 7)},
        "c_f_f": CF, "c_t_f": 1e-13, "c_b_f": 1e-12, "c_pos_f": COUT, "c_neg_f": COUT, "c_ldo_f": 4e-10,
        "q_clk_c": 2e-12, "q_vin_c": 10e-12, "q_pos_c": 5e-12, "q_neg_c": 3e-12,
        "vin_set_v": 2.21, "r_ldo_ohm": 0.5, "g_ldo_s": 0.01,
    }
    double = bench.model_inputs(blocks, width=2.0)
    assert double["r_s3_ohm"] == pytest.approx(15.0)
    assert double["q_vin_c"] == pytest.approx(22e-12)
    assert double["q_pos_c"] == pytest.approx(10e-12)
    assert double["c_b_f"] == pytest.approx(1e-12)
