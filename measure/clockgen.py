import numpy as np

from .waveform import MeasureError, command, crossings, read

PHASES = ("p1", "p2", "p3")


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


def main():
    def options(parser):
        parser.add_argument("--after", type=float, default=0.5e-6, help="seconds; edges before this are start-up")

    command("clockgen", "clockgen.txt", options, lambda path, chosen: {"gap_min_ns": measure(path, chosen.after) * 1e9})


if __name__ == "__main__":
    main()
