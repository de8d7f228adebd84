import os

import numpy as np

from .waveform import MeasureError, command, crossings, read

PHASES = ("p1", "p2", "p3")

# SWITCH GATES
# Each gate as (off rail, on rail); vss is ground. S1 is on while either of its gates is.
RAILS = ("vin", "vhi", "vneg")
GATES = {
    "g1p": ("vhi", "vss"),
    "g1n": ("vss", "vhi"),
    "g2": ("vhi", "vss"),
    "g3": ("vss", "vin"),
    "g4": ("vneg", "vin"),
    "g5": ("vin", "vss"),
    "g6": ("vneg", "vin"),
}
SWITCHES = {"s1": ("g1p", "g1n"), "s2": ("g2",), "s3": ("g3",), "s4": ("g4",), "s5": ("g5",), "s6": ("g6",)}
CONFLICTS = (
    ("s1", "s2"), ("s1", "s3"), ("s2", "s3"),  # on T
    ("s4", "s5"), ("s4", "s6"), ("s5", "s6"),  # on B
    ("s1", "s5"), ("s2", "s4"), ("s3", "s4"), ("s1", "s6"), ("s2", "s6"),  # across Cf
)
ON_FRACTION = 0.1
MIN_SWING = 0.5  # V


def pulses(time, values, level):
    """(rise, fall) pairs of one phase. A pulse already high at the start rises at -inf, one still high at the end falls at +inf."""
    rises = list(crossings(time, values, level, rising=True))
    falls = list(crossings(time, values, level, rising=False))
    if values[0] > np.atleast_1d(level)[0]:
        rises.insert(0, -np.inf)
    if len(falls) < len(rises):
        falls.append(np.inf)
    return list(zip(rises, falls))


def gaps(phase_pulses, after=0.0):
    """Gap before each pulse that rises after the given time: its rise less the latest fall among the other phases'
    pulses that rose before it. An overlap gives a negative gap."""
    found = []
    for phase, own in phase_pulses.items():
        others = [pair for other, pairs in phase_pulses.items() if other != phase for pair in pairs]
        for rise, _ in own:
            earlier = [fall for other_rise, fall in others if other_rise < rise]
            if rise >= after and earlier:
                found.append(rise - max(earlier))
    return found


def measure(path, after):
    time, columns = read(path, ("supply", *PHASES))
    level = 0.5 * columns["supply"]
    found = {phase: pulses(time, columns[phase], level) for phase in PHASES}
    for phase, pairs in found.items():
        if sum(rise >= after for rise, _ in pairs) < 2:
            raise MeasureError(f"{path}: {phase} rises fewer than twice after {after * 1e9:g} ns")
    return min(gaps(found, after))


def switch_drive(columns):
    """How far each switch's gate has moved from its off rail towards its on rail, as a fraction of its own swing
    at that instant.

    A switch counts as on from the moment its gate is 10% of its swing away from the off rail until it is back
    inside that 10%. That is at most 0.44 V on the 0 to VHI and VNEG to VIN swings and 0.22 V on the 0 to VIN ones,
    against g5v0d10v5 thresholds of 0.63 V (NMOS) and 0.79 V (PMOS) at 0.1 uA/um, ff and 85 C. A gate is thus
    called on before its switch conducts, and the gap comes out short rather than long, while no plate passes its
    rail by more than about 0.2 V. A floating plate that goes further moves true turn-on by well under 0.1 ns.
    The level is not set lower because other edges couple kicks of about 0.14 V and 0.1 ns onto G5, which are not
    turn-ons. Rails are taken at each instant, so the VHI and VNEG ripple moves the level with them."""
    levels = {"vss": np.zeros_like(columns["vin"]), **{rail: columns[rail] for rail in RAILS}}
    drive = {}
    for gate, (off, on) in GATES.items():
        swing = levels[on] - levels[off]
        if np.min(np.abs(swing)) < MIN_SWING:
            raise MeasureError(f"{gate}: its rails {off} and {on} come within {MIN_SWING} V of each other")
        drive[gate] = (columns[gate] - levels[off]) / swing
    return {switch: np.max([drive[gate] for gate in gates], axis=0) for switch, gates in SWITCHES.items()}


def switch_gaps(path, after):
    """Smallest gap of each conflicting pair (s1/s2 and so on), in seconds, from turn-ons after the given time."""
    time, columns = read(path, (*RAILS, *GATES))
    inside = time >= after
    if inside.sum() < 2:
        raise MeasureError(f"{path}: the run ends before {after * 1e9:g} ns")
    drive = switch_drive({name: values[inside] for name, values in columns.items()})
    time = time[inside]

    on_times = {}
    for switch, values in drive.items():
        on_times[switch] = [(rise, min(fall, time[-1])) for rise, fall in pulses(time, values, ON_FRACTION)]
        if sum(rise > time[0] for rise, _ in on_times[switch]) < 2:
            raise MeasureError(f"{path}: {switch} turns on fewer than twice after {after * 1e9:g} ns")

    found = {}
    for first, second in CONFLICTS:
        gaps_found = gaps({first: on_times[first], second: on_times[second]}, after)
        if not gaps_found:
            raise MeasureError(f"{path}: {first} and {second} never turn on one after the other")
        found[f"{first}/{second}"] = min(gaps_found)
    return found


def main():
    def options(parser):
        parser.add_argument("--after", type=float, default=0.5e-6, help="seconds; clock edges before this are start-up")
        parser.add_argument("--gates", default="switch_gates.txt", help="switch gate waveforms, beside the phase file")
        parser.add_argument("--gates-after", type=float, default=0.1e-6,
                            help="seconds; switch gates are judged from here, before the first EN rise")

    def measure_both(path, chosen):
        gates = os.path.join(os.path.dirname(path), chosen.gates)
        return {
            "gap_min_ns": measure(path, chosen.after) * 1e9,
            "gap_switch_min_ns": min(switch_gaps(gates, chosen.gates_after).values()) * 1e9,
        }

    command("clockgen", "clockgen.txt", options, measure_both)


if __name__ == "__main__":
    main()
