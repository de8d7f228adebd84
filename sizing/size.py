import argparse

from . import characterise, equations

# Widths against S4, the reference W. S1's pair shares the charge path with S4; S2 and S5 move the boost charge
# against Cf in series with Cpos, and S6 has 4.2 V of gate drive, so it can be narrower.
WIDTH_RATIOS = {"s1n": 1.0, "s1p": 1.0, "s2": 1.0, "s3": 0.5, "s4": 1.0, "s5": 1.0, "s6": 0.5}

# DRAWN CORE
DRAWN_WIDTHS = {"s1n": 36.0, "s1p": 24.0, "s2": 24.0, "s3": 12.0, "s4": 34.0, "s5": 36.0, "s6": 24.0, "link": 48.0}
# The drawn widths are 0.6 of the first drawn core. On the model sweep at ff_hot (first drawn core's block
# figures) the smallest relative margin peaks near 0.75, where VPOS and efficiency cross at about 5.8%, but
# efficiency there is 59%; 0.6 keeps 61.9% for 5.4% of VPOS margin.
DRAWN_SCALE = 0.6
DRAWN_FREQUENCY = 6e6
DRAWN_CF_UNITS = 79
DRAWN_CF_AREA = 30.0 * 25.0  # um2 per unit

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


def gate_charges(devices, widths):
    """Charge that the switch gates and their shifters take every two periods from VPOS, through VHI, and from VNEG.
    VHI pulls G1N up at each P1 start and G1P at each P1 end, twice in two periods, and G2 with the link once;
    VNEG pulls G4 down at each P1 end and G6 once. Each shifter takes its own charge once per input pulse."""
    gate, shifter = devices.gate_charge, devices.shifter_charge
    vpos = (2 * (gate["s1n"] * widths["s1n"] + gate["s1p"] * widths["s1p"] + shifter["pos"])
            + gate["s2"] * (widths["s2"] + widths["link"]) + shifter["pos"])
    vneg = 2 * (gate["s4"] * widths["s4"] + shifter["neg"]) + gate["s6"] * widths["s6"] + shifter["neg"]
    return {"vpos": vpos, "vneg": vneg}


def budgets(devices, corner, widths, frequency, cf, cap_scale):
    """VPOS, VNEG and ripple with each rail loaded by 50 uA plus its gate charge."""
    c_out = C_OUT * cap_scale
    resistance = devices.resistance_width
    s1 = 1 / (widths["s1n"] / resistance["s1n"] + widths["s1p"] / resistance["s1p"])
    charge_path = s1 + resistance["s4"] / widths["s4"]
    charged = equations.charged_fraction(frequency, charge_path, cf)

    charges = gate_charges(devices, widths)
    load_pos = equations.rail_load(LOAD, charges["vpos"], frequency)
    load_neg = equations.rail_load(LOAD, charges["vneg"], frequency)
    droop_pos = equations.vin_droop(load_pos, frequency, C_LDO * cap_scale)
    droop_neg = equations.vin_droop(load_neg, frequency, C_LDO * cap_scale)
    return {
        "ron_charge_ohm": charge_path / 2,
        "gate_charge_pc": {rail: 1e12 * value for rail, value in charges.items()},
        "load_ua": {"vpos": 1e6 * load_pos, "vneg": 1e6 * load_neg},
        "ripple_mv": 1e3 * equations.ripple(load_pos, frequency, c_out),
        "vin_droop_mv": 1e3 * droop_pos,
        "vpos": equations.vpos(corner.vin, load_pos, frequency, cf, c_out, droop_pos, charged),
        "vneg": equations.vneg(corner.vin, load_neg, frequency, cf, c_out, droop_neg, SHARING, charged),
    }


def solve(devices, corner, cf_nominal, cap_scale, gate_ripple=True):
    """Frequency and widths. With gate_ripple false the gate charge still loads VPOS and VNEG but takes no share of
    the ripple bound, as when the VHI reservoir carries the gate edges between boosts."""
    cf = cf_nominal * cap_scale
    resistance = path_resistance_width(devices)
    charge_path = resistance["s1"] + resistance["s4"]

    e_constant = equations.conduction_constant(LOAD, resistance)
    gamma = equations.gate_constant(gate_energy_width(devices), charge_path, cf)
    optimum = equations.optimum_width(e_constant, gamma)

    # Gate charge follows the widths and takes part of the ripple bound, so the bound is found by iteration.
    charges = {"vpos": 0.0}
    for _ in range(20):
        frequency = equations.complete_charging_frequency(charge_path / optimum, cf)
        floor = equations.ripple_bound_frequency(LOAD, C_OUT * 0.889, RIPPLE_MAX, charges["vpos"] * gate_ripple)
        bound = frequency < floor
        if bound:
            frequency = floor
        width = max(optimum, charge_path * 2 * equations.CHARGING_TAUS * cf * frequency)
        widths = {name: ratio * width for name, ratio in WIDTH_RATIOS.items()} | {"link": DRAWN_WIDTHS["link"]}
        previous, charges = charges["vpos"], gate_charges(devices, widths)
        if abs(charges["vpos"] - previous) < 1e-15:
            break

    return {
        "corner": corner,
        "cf_pf": cf * 1e12,
        "frequency_mhz": frequency / 1e6,
        "ripple_bound": bound,
        "s4_width_um": width,
        "optimum_um": optimum,
        "widths_um": widths,
        "switch_loss_uw": 1e6 * equations.switch_loss(width, e_constant, gamma),
        **budgets(devices, corner, widths, frequency, cf, cap_scale),
    }


def drawn(devices, corner, cap_scale):
    cf = DRAWN_CF_UNITS * DRAWN_CF_AREA * devices.mim_density
    found = budgets(devices, corner, DRAWN_WIDTHS, DRAWN_FREQUENCY, cf, cap_scale=cap_scale)
    return {"cf_pf": cf * 1e12, **found}


def summary(found):
    charge, load = found["gate_charge_pc"], found["load_ua"]
    return (f"Ron {found['ron_charge_ohm']:.1f} Ohm, Cf {found['cf_pf']:.1f} pF, VPOS {found['vpos']:.3f} V, "
            f"VNEG {found['vneg']:.3f} V, ripple {found['ripple_mv']:.1f} mV, droop {found['vin_droop_mv']:.1f} mV, "
            f"gate charge {charge['vpos']:.2f} pC on VPOS and {charge['vneg']:.2f} pC on VNEG per 2T, "
            f"rail loads {load['vpos']:.1f} and {load['vneg']:.1f} uA")


def path_ohm(devices, widths, first, second):
    return devices.resistance_width[first] / widths[first] + devices.resistance_width[second] / widths[second]


def departures(devices, sized, reservoir):
    """Each place where the drawn core leaves the worst-corner sizing, with its reason and the figures behind it."""
    bare = reservoir["widths_um"]
    drawn_s1 = 1 / sum(DRAWN_WIDTHS[name] / devices.resistance_width[name] for name in ("s1n", "s1p"))
    sized_s1 = 1 / sum(DRAWN_WIDTHS["s4"] / devices.resistance_width[name] for name in ("s1n", "s1p"))
    sized_invert = path_ohm(devices, {"s3": DRAWN_WIDTHS["s4"] / 2, "s6": DRAWN_WIDTHS["s4"] / 2}, "s3", "s6")
    sized_boost = path_ohm(devices, {"s2": DRAWN_WIDTHS["s4"], "s5": DRAWN_WIDTHS["s4"]}, "s2", "s5")
    return {
        "f": (f"{DRAWN_FREQUENCY / 1e6:g} MHz against {sized['frequency_mhz']:.2f} MHz. The 50 pF VHI reservoir carries "
              f"the gate edges between boosts and is refilled from T through the link in P2, so they do not discharge "
              f"Cpos. Without their share of the ripple bound f is {reservoir['frequency_mhz']:.2f} MHz, "
              f"rounded up"),
        "s4": (f"{DRAWN_WIDTHS['s4']:g} um against W_opt {sized['optimum_um']:.1f} um and "
               f"{sized['s4_width_um']:.1f} um at the ripple bound. It is {DRAWN_SCALE:g} of the first drawn core, "
               f"chosen on the model sweep at ff_hot to keep efficiency above 60% with VPOS margin near its best. "
               f"At 0.5 of the first core, near W_opt at tt, the model gains 1.7 points and VNEG rises by 13 mV, "
               f"which the slow, low-capacitor, 85 C crossing and the wiring resistance would take further"),
        "s1n": (f"S1 is drawn as a {DRAWN_WIDTHS['s1n']:g} um NMOS and a {DRAWN_WIDTHS['s1p']:g} um PMOS, "
                f"{drawn_s1:.1f} Ohm against {sized_s1:.1f} Ohm for the sized pair at the drawn S4 width. The NMOS "
                f"carries the charge path once VHI is up, and the PMOS carries start-up while VHI equals VIN"),
        "s2": (f"{DRAWN_WIDTHS['s2']:g} um against {bare['s2']:.1f} um, small to limit the VPOS dip at each P2 start "
               f"while B still floats. S5 at {DRAWN_WIDTHS['s5']:g} um holds the boost path at "
               f"{path_ohm(devices, DRAWN_WIDTHS, 's2', 's5'):.0f} Ohm against {sized_boost:.0f} Ohm sized"),
        "s3": (f"{DRAWN_WIDTHS['s3']:g} um against {bare['s3']:.1f} um, narrow so that S3's saturation current "
               f"through S6 holds B near VNEG in the first inversions. S6 at {DRAWN_WIDTHS['s6']:g} um holds the "
               f"invert path at {path_ohm(devices, DRAWN_WIDTHS, 's3', 's6'):.0f} Ohm against {sized_invert:.0f} Ohm sized"),
        "link": (f"{DRAWN_WIDTHS['link']:g} um, outside the loss equations. It is set by the start-up forward bias "
                 f"of T over VHI and its gate charge is counted on VPOS"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cf", type=float, default=120e-12)
    options = parser.parse_args()
    for name, corner in CORNERS.items():
        devices = characterise.run(corner)
        scale = devices.mim_density / characterise.run(characterise.Corner(corner.process, "nom", corner.temp)).mim_density
        found = solve(devices, corner, options.cf, scale)
        print(f"{name}: W_opt {found['optimum_um']:.1f} um of S4")
        print(f"  f {found['frequency_mhz']:.2f} MHz{' (ripple bound)' if found['ripple_bound'] else ''}, "
              f"W(S4) {found['s4_width_um']:.1f} um, switch loss {found['switch_loss_uw']:.1f} uW, {summary(found)}")
        print("  widths: " + ", ".join(f"{key} {value:.1f} um" for key, value in found["widths_um"].items()))
        print(f"  drawn core at {DRAWN_FREQUENCY / 1e6:g} MHz: {summary(drawn(devices, corner, scale))}")

    print("departures of the drawn core from the worst_vneg sizing:")
    reservoir = solve(devices, corner, options.cf, scale, gate_ripple=False)
    for key, reason in departures(devices, found, reservoir).items():
        print(f"  {key}: {reason}")
    print("  s1p, s5 and s6 go with s1n, s2 and s3 above")


if __name__ == "__main__":
    main()
