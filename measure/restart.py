import numpy as np

from .startup import final_rails, junction_forward_v
from .waveform import MeasureError, command, crossings, read

COLUMNS = ("vdd", "en", "vin", "iin", "vpos", "vneg", "top", "vhi", "bottom", "run", "park")
VIN_GOOD = 2.0


def enable_edges(time, enable):
    """Falling and rising EN edges at half its highest level."""
    level = 0.5 * enable.max()
    if level <= 0:
        raise MeasureError("EN never rises above 0 V")
    return crossings(time, enable, level, rising=False), crossings(time, enable, level, rising=True)


def cycle_mean_peak(time, current, start, period):
    """Largest mean of current over any window of one period that begins at or after start."""
    if time[-1] - start < period:
        raise MeasureError(f"less than one period ({period:g} s) after {start:g} s")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    ends = time[time >= start + period]
    window_charge = np.interp(ends, time, charge) - np.interp(ends - period, time, charge)
    return window_charge.max() / period


def lowest_after_good(time, vin, start):
    """Lowest VIN after it first reaches VIN_GOOD at or after start."""
    after = time >= start
    if vin[after][0] >= VIN_GOOD:
        good = start
    else:
        rises = crossings(time[after], vin[after], VIN_GOOD, rising=True)
        if not len(rises):
            raise MeasureError(f"VIN never reaches {VIN_GOOD} V after {start * 1e6:.3g} us")
        good = rises[0]
    return min(np.interp(good, time, vin), vin[time > good].min())


def logic_edges(time, values, supply, name):
    """Rising and falling edges of a logic signal that swings to the supply, with hysteresis: a rise once it passes
    60% of the supply after having been under 40%, and the reverse, so that a level that follows a ramping supply
    counts once."""
    high = values > 0.6 * supply
    low = values < 0.4 * supply
    if not high.any():
        raise MeasureError(f"{name} never rises above 60% of VDD")
    rises, falls, state = [], [], bool(high[0])
    for index in range(1, len(time)):
        if not state and high[index]:
            rises.append(time[index])
            state = True
        elif state and low[index]:
            falls.append(time[index])
            state = False
    return np.array(rises), np.array(falls)


def figures(time, columns, tail, period):
    falls, rises = enable_edges(time, columns["en"])
    if len(falls) > 1 or len(rises) > 1 or len(rises) < len(falls):
        raise MeasureError(f"EN falls {len(falls)} and rises {len(rises)} times, expected at most once each, "
                           "and a rise after any fall")
    if len(falls) and rises[0] < falls[0]:
        raise MeasureError("EN rises before it falls")
    if columns["en"][-1] < 0.5 * columns["en"].max():
        raise MeasureError("EN ends low")

    # A restart through EN is judged from the EN fall for current; the other sequences from the start.
    stress_from = falls[0] if len(falls) else time[0]

    # The pump's enable rises once per start. The lowest VIN counts from the last release of the park, once VIN
    # has first reached its good level, so that a start from ground is not judged on its ramp.
    run_rises, _ = logic_edges(time, columns["run"], columns["vdd"], "RUN")
    _, park_falls = logic_edges(time, columns["park"], columns["vdd"], "PARK")
    if not len(park_falls):
        raise MeasureError("PARK never falls, so the pump is never released")

    final, margin = final_rails(time, columns, tail)
    return {
        "margin_mv": margin,
        "junction_fwd_mv": 1e3 * junction_forward_v(columns),
        "iin_peak_ma": 1e3 * cycle_mean_peak(time, columns["iin"], stress_from, period),
        "iin_max_ma": 1e3 * columns["iin"][time >= stress_from].max(),
        "enable_rises": float(len(run_rises)),
        "vin_min_mv": 1e3 * lowest_after_good(time, columns["vin"], park_falls[-1]),
        "vpos_end": final["vpos"],
        "vneg_end": final["vneg"],
    }


def main():
    def options(parser):
        parser.add_argument("--tail", type=float, default=1e-6, help="seconds averaged at the end for the final values")
        parser.add_argument("--period", type=float, default=2 / 6e6, help="averaging window of the peak current, one pump cycle")

    def measure(path, chosen):
        time, columns = read(path, COLUMNS)
        return figures(time, columns, chosen.tail, chosen.period)

    command("restart", "restart.txt", options, measure)


if __name__ == "__main__":
    main()
