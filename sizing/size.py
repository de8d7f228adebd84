import argparse

from . import characterise, equations

# Widths against S4, the reference W. S1's pair shares the charge path with S4; S2 and S5 move the boost charge
# against Cf in series with Cpos, and S6 has 4.2 V of gate drive, so it can be narrower.
WIDTH_RATIOS = {"s1n": 1.0, "s1p": 1.0, "s2": 1.0, "s3": 0.5, "s4": 1.0, "s5": 1.0, "s6": 0.5}

LOAD = 50e-6
C_OUT = 200e-12
C_LDO = 400e-12
RIPPLE_MAX = 75e-3  # at the low capacitor corner, 25 mV under the specification's 100 mV
VIN = 2.2
VIN_LOW = 2.156  # 2% untrimmed
SHARING = 0.02  # bottom-plate parasitic against Cf

CORNERS = {
    "tt": characterise.Corner("tt", "nom", 27.0, VIN),
    "worst_vneg": characterise.Corner("ss", "low", 85.0, VIN_LOW),
}


def path_resistance_width(devices, ratios=WIDTH_RATIOS):
    """Ron x W of each switch (S1 as its N and P pair in parallel), divided by its ratio to S4."""
    scaled = {name: value / ratios[name] for name, value in devices.resistance_width.items()}
    s1 = 1 / (1 / scaled.pop("s1n") + 1 / scaled.pop("s1p"))
    return {"s1": s1, **scaled}


def gate_energy_width(devices, ratios=WIDTH_RATIOS):
    energy = {name: value * ratios[name] for name, value in devices.gate_energy.items()}
    return {"s1": energy.pop("s1n") + energy.pop("s1p"), **energy}


def solve(devices, corner, cf_nominal, cap_scale):
    cf = cf_nominal * cap_scale
    c_out = C_OUT * cap_scale
    resistance = path_resistance_width(devices)
    charge_path = resistance["s1"] + resistance["s4"]

    e_constant = equations.conduction_constant(LOAD, resistance)
    gamma = equations.gate_constant(gate_energy_width(devices), charge_path, cf)
    width = equations.optimum_width(e_constant, gamma)
    frequency = equations.complete_charging_frequency(charge_path / width, cf)

    floor = equations.ripple_bound_frequency(LOAD, C_OUT * 0.889, RIPPLE_MAX)
    bound = frequency < floor
    if bound:
        frequency = floor
        width = charge_path * 2 * equations.CHARGING_TAUS * cf * frequency

    droop = equations.vin_droop(LOAD, frequency, C_LDO * cap_scale)
    charged = equations.charged_fraction(frequency, charge_path / width, cf)
    return {
        "corner": corner,
        "cf_pf": cf * 1e12,
        "frequency_mhz": frequency / 1e6,
        "ripple_bound": bound,
        "s4_width_um": width,
        "widths_um": {name: ratio * width for name, ratio in WIDTH_RATIOS.items()},
        "ron_charge_ohm": charge_path / width / 2,
        "switch_loss_uw": 1e6 * equations.switch_loss(width, e_constant, gamma),
        "ripple_mv": 1e3 * equations.ripple(LOAD, frequency, c_out),
        "vin_droop_mv": 1e3 * droop,
        "vpos": equations.vpos(corner.vin, LOAD, frequency, cf, c_out, droop, charged),
        "vneg": equations.vneg(corner.vin, LOAD, frequency, cf, c_out, droop, SHARING, charged),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cf", type=float, default=120e-12)
    options = parser.parse_args()
    for name, corner in CORNERS.items():
        devices = characterise.run(corner)
        scale = devices.mim_density / characterise.run(characterise.Corner(corner.process, "nom", corner.temp)).mim_density
        found = solve(devices, corner, options.cf, scale)
        print(f"{name}: f {found['frequency_mhz']:.2f} MHz{' (ripple bound)' if found['ripple_bound'] else ''}, "
              f"W(S4) {found['s4_width_um']:.1f} um, Ron {found['ron_charge_ohm']:.1f} Ohm, Cf {found['cf_pf']:.1f} pF, "
              f"VPOS {found['vpos']:.3f} V, VNEG {found['vneg']:.3f} V, ripple {found['ripple_mv']:.1f} mV, "
              f"droop {found['vin_droop_mv']:.1f} mV, switch loss {found['switch_loss_uw']:.1f} uW")
        print("  widths: " + ", ".join(f"{key} {value:.1f} um" for key, value in found["widths_um"].items()))


if __name__ == "__main__":
    main()
