# Equations of "Frequency and Switch Network Optimization for the Built-in Charge Pump of a TFT-LCD Driver IC",
# sections 3 and 4, rewritten for one flying capacitor serving both rails.

import math

CHARGING_TAUS = 4.6  # T/2 >= 4.6 tau leaves 1% of VIN uncharged
RIPPLE_CYCLES = 1.5  # VPOS droops over P1, P3, P1 between boosts


def complete_charging_frequency(r_charge_path, cf):
    """Highest f with T/2 >= 4.6 (R_S1 + R_S4) Cf; with R_S1 = R_S4 = Ron this is 1/(18.4 Ron Cf)."""
    return 1 / (2 * CHARGING_TAUS * r_charge_path * cf)


def charged_fraction(f, r_charge_path, cf):
    return 1 - math.exp(-1 / (2 * f * r_charge_path * cf))


def ripple(load, f, c_out):
    """VPOS peak-to-peak: the load alone discharges Cpos for 1.5 T between boosts."""
    return RIPPLE_CYCLES * load / (f * c_out)


def ripple_bound_frequency(load, c_out, ripple_max, gate_charge=0.0):
    """Lowest f for the ripple bound. Gate charge Qg taken every two periods adds 0.75 Qg / C_out to the ripple
    whatever f is, so it comes off the bound first."""
    margin = ripple_max - RIPPLE_CYCLES * gate_charge / (2 * c_out)
    if margin <= 0:
        raise ValueError(f"gate charge alone gives {1e3 * (ripple_max - margin):.1f} mV of ripple")
    return RIPPLE_CYCLES * load / (margin * c_out)


def transfer_drop(load, f, cf):
    """Cf gives up 2 T I in its one delivery phase per two periods."""
    return 2 * load / (f * cf)


def vpos(vin, load, f, cf, c_out, vin_droop=0.0, charged=1.0):
    """Mean VPOS: Cf charged to VIN stacked on VIN, less the transfer drop, half the ripple and the VIN droop that
    both the charge and the boost phase see. A charge phase restores only the fraction charged of the deficit
    that the last delivery left, so the deficit settles at drop (1 - charged) / charged and the drop grows to
    drop / charged; Cf never recharges from 0 V in steady state."""
    return vin + (vin - vin_droop / 2) - vin_droop / 2 - transfer_drop(load, f, cf) / charged - ripple(load, f, c_out) / 2


def vneg(vin, load, f, cf, c_out, vin_droop=0.0, sharing=0.0, charged=1.0):
    """Mean VNEG: Cf charged to VIN hung below ground, less the transfer drop, half the ripple, half the VIN droop
    and the charge shared with the bottom plate's parasitic (a fraction of VIN). Incomplete charging grows the
    transfer drop as in vpos."""
    held = (vin - vin_droop / 2) * (1 - sharing)
    return -(held - transfer_drop(load, f, cf) / charged - ripple(load, f, c_out) / 2)


def rail_load(load, gate_charge, f):
    """Output current plus the gate and shifter charge that the rail gives up every two periods, I + Qg / 2T."""
    return load + gate_charge * f / 2


def vin_droop(load, f, c_ldo):
    """Each charge or boost phase draws 2 T I from VIN within T/2, faster than the LDO loop, so C_LDO alone holds it."""
    return 2 * load / (f * c_ldo)


# SWITCH LOSSES

def conduction_constant(load, resistance_width):
    """E of P_Ron = E / W. resistance_width maps each switch to Ron x W at its operating point, in Ohm um, already
    divided by its width ratio to S4. A phase moving 2 T I in T/2 carries a mean 4 I, and each phase is one quarter
    of the two-period cycle."""
    charge = resistance_width["s1"] + resistance_width["s4"]
    boost = resistance_width["s2"] + resistance_width["s5"]
    invert = resistance_width["s3"] + resistance_width["s6"]
    return (4 * load) ** 2 * (2 * charge + boost + invert) / 4


def gate_constant(gate_energy_width, charge_path_width, cf):
    """Gamma of P_G = Gamma W^2. gate_energy_width maps each switch to its gate energy per toggle per um of S4 width
    (J/um); S1 and S4 toggle once a period, the others once in two. f follows W through complete charging."""
    per_hertz = sum(energy * (1.0 if name in ("s1", "s4") else 0.5) for name, energy in gate_energy_width.items())
    frequency_per_width = 1 / (2 * CHARGING_TAUS * charge_path_width * cf)
    return per_hertz * frequency_per_width


def optimum_width(e_constant, gamma):
    """W_opt = (E / (2 Gamma))^(1/3), the minimum of E / W + Gamma W^2."""
    return (e_constant / (2 * gamma)) ** (1 / 3)


def switch_loss(width, e_constant, gamma):
    return e_constant / width + gamma * width ** 2
