import pytest

from sizing import characterise, equations, size


# EQUATIONS, KNOWN ANSWERS

def test_complete_charging_is_one_over_18_4_ron_cf():
    f = equations.complete_charging_frequency(2 * 75.0, 120e-12)
    assert f == pytest.approx(1 / (18.4 * 75.0 * 120e-12), rel=1e-9)
    assert f == pytest.approx(6.04e6, rel=2e-3)


def test_four_point_six_tau_charges_to_99_percent():
    f = equations.complete_charging_frequency(150.0, 120e-12)
    assert equations.charged_fraction(f, 150.0, 120e-12) == pytest.approx(0.99, abs=1e-3)


def test_ripple_budget_and_its_frequency_floor():
    assert equations.ripple(50e-6, 6e6, 200e-12) == pytest.approx(62.5e-3, rel=1e-6)
    assert equations.ripple_bound_frequency(50e-6, 200e-12 * 0.889, 75e-3) == pytest.approx(5.62e6, rel=2e-3)


def test_typical_vpos_budget():
    droop = equations.vin_droop(50e-6, 6e6, 400e-12)
    assert droop == pytest.approx(41.7e-3, rel=2e-3)
    # 4.4 V less 0.14 V transfer, 0.03 V half ripple and 0.04 V droop
    assert equations.vpos(2.2, 50e-6, 6e6, 120e-12, 200e-12, droop) == pytest.approx(4.19, abs=5e-3)


def test_worst_case_vneg_budget():
    # VIN 2% low, Cf and Cpos at the low capacitor corner, 40 mV of VIN droop, 2% bottom-plate sharing
    value = equations.vneg(2.156, 50e-6, 6e6, 120e-12 * 0.889, 200e-12 * 0.889, vin_droop=0.08, sharing=0.02)
    assert value == pytest.approx(-1.87, abs=0.015)
    assert value < -1.8


def test_vneg_sign_and_load_direction():
    light = equations.vneg(2.2, 10e-6, 6e6, 120e-12, 200e-12)
    heavy = equations.vneg(2.2, 100e-6, 6e6, 120e-12, 200e-12)
    assert light < heavy < 0


def test_optimum_width_is_the_minimum_of_the_loss():
    assert equations.optimum_width(2.0, 1.0) == pytest.approx(1.0)
    e_constant, gamma = 3e-9, 4e-6
    width = equations.optimum_width(e_constant, gamma)
    loss = equations.switch_loss(width, e_constant, gamma)
    assert loss < equations.switch_loss(0.9 * width, e_constant, gamma)
    assert loss < equations.switch_loss(1.1 * width, e_constant, gamma)


def test_conduction_constant_weights_the_charge_path_twice():
    base = {"s1": 1.0, "s2": 1.0, "s3": 1.0, "s4": 1.0, "s5": 1.0, "s6": 1.0}
    # mean 4 I in each phase: (4 I)^2 (2 x 2 + 2 + 2) / 4
    assert equations.conduction_constant(1.0, base) == pytest.approx(32.0)
    assert equations.conduction_constant(1.0, base | {"s4": 2.0}) == pytest.approx(40.0)
    assert equations.conduction_constant(1.0, base | {"s5": 2.0}) == pytest.approx(36.0)


# CHARACTERISATION

@pytest.fixture(scope="module")
def typical():
    return characterise.run(characterise.Corner())


def test_characterisation_reads_the_kit(typical):
    # S6 has 4.2 V of gate drive, S4 only 2.2 V against its VNEG body
    assert typical.resistance_width["s6"] < typical.resistance_width["s4"]
    assert 1000 < typical.resistance_width["s4"] < 10000
    assert typical.mim_density == pytest.approx(2.0e-15, rel=0.03)


def test_low_capacitor_corner_is_eleven_percent_down(typical):
    low = characterise.run(characterise.Corner(cap="low"))
    assert low.mim_density / typical.mim_density == pytest.approx(1.778 / 2.0, abs=0.01)


def test_characterisation_fails_on_missing_figures():
    with pytest.raises(RuntimeError, match="printed no"):
        characterise.parse("id_s1n = 1e-4\n", characterise.Corner())


def test_sizing_meets_the_ripple_floor(typical):
    found = size.solve(typical, characterise.Corner(), 120e-12, 1.0)
    assert found["frequency_mhz"] >= 5.62 - 1e-6
    assert found["ripple_mv"] <= 75.0
    assert found["vpos"] > 3.9 and found["vneg"] < -1.8


# GATE CHARGE ON THE RAILS

def test_gate_charge_adds_its_mean_current_to_the_rail():
    # 6 pC every two periods of 6 MHz is 18 uA
    assert equations.rail_load(50e-6, 6e-12, 6e6) == pytest.approx(68e-6, rel=1e-9)


def test_gate_charge_takes_its_share_of_the_ripple_bound():
    # 0.75 x 6 pC / 200 pF = 22.5 mV of the 75 mV, so f >= 1.5 x 50 uA / (52.5 mV x 200 pF)
    assert equations.ripple_bound_frequency(50e-6, 200e-12, 75e-3, 6e-12) == pytest.approx(7.143e6, rel=1e-3)
    load = equations.rail_load(50e-6, 6e-12, 7.143e6)
    assert equations.ripple(load, 7.143e6, 200e-12) == pytest.approx(75e-3, rel=1e-3)
    with pytest.raises(ValueError, match="gate charge alone"):
        equations.ripple_bound_frequency(50e-6, 200e-12, 75e-3, 21e-12)


def known_devices():
    per_um = 2e-15
    return characterise.Devices(
        resistance_width={name: 4000.0 for name in ("s1n", "s1p", "s2", "s3", "s4", "s5", "s6")},
        gate_energy={}, mim_density=2e-15,
        gate_charge={"s1n": per_um, "s1p": 3 * per_um, "s2": 3 * per_um, "s3": per_um, "s4": per_um, "s5": 3 * per_um,
                     "s6": 2 * per_um},
        shifter_charge={"pos": 0.1e-12, "neg": 0.2e-12})


def test_incomplete_charging_scales_the_transfer_drop_not_vin():
    # drop 2 x 50 uA / (6 MHz x 120 pF) = 138.9 mV, halved ripple 1.5 x 50 uA / (6 MHz x 200 pF) / 2 = 31.25 mV
    assert equations.vpos(2.2, 50e-6, 6e6, 120e-12, 200e-12, charged=0.5) == pytest.approx(4.4 - 0.27778 - 0.03125, abs=1e-5)
    assert equations.vneg(2.2, 50e-6, 6e6, 120e-12, 200e-12, charged=0.5) == pytest.approx(-(2.2 - 0.27778 - 0.03125), abs=1e-5)
    assert equations.vpos(2.2, 50e-6, 6e6, 120e-12, 200e-12) == pytest.approx(4.4 - 0.13889 - 0.03125, abs=1e-5)


def test_gate_charge_per_rail_counts_each_edge():
    widths = {"s1n": 60, "s1p": 40, "s2": 40, "s3": 20, "s4": 56, "s5": 60, "s6": 40, "link": 48}
    found = size.gate_charges(known_devices(), widths)
    # VPOS: 2 x (0.12 + 0.24 + 0.1) + 0.528 + 0.1 pC; VNEG: 2 x (0.112 + 0.2) + 0.16 + 0.2 pC
    assert found["vpos"] == pytest.approx(1.548e-12, rel=1e-9)
    assert found["vneg"] == pytest.approx(0.984e-12, rel=1e-9)


def test_gate_charge_lowers_both_rails():
    devices = known_devices()
    widths = {"s1n": 60, "s1p": 40, "s2": 40, "s3": 20, "s4": 56, "s5": 60, "s6": 40, "link": 48}
    loaded = size.budgets(devices, characterise.Corner(), widths, 6e6, 120e-12, 1.0)
    devices.gate_charge = {name: 0.0 for name in devices.gate_charge}
    devices.shifter_charge = {"pos": 0.0, "neg": 0.0}
    bare = size.budgets(devices, characterise.Corner(), widths, 6e6, 120e-12, 1.0)
    assert bare["load_ua"]["vpos"] == pytest.approx(50.0)
    assert loaded["load_ua"]["vpos"] == pytest.approx(50 + 1.548 * 3, rel=1e-6)
    assert loaded["vpos"] < bare["vpos"] and loaded["vneg"] > bare["vneg"]
    assert loaded["ripple_mv"] > bare["ripple_mv"]
