import numpy as np

from .waveform import MeasureError, command, crossings, mean, read

COLUMNS = ("en", "vin", "vpos", "vneg", "top", "vhi", "bottom")
VPOS_MIN = 3.9
VNEG_MAX = -1.8


def settled_after(time, values, final):
    """First time after which values stay at least 90% of the way from 0 to final."""
    outside = np.abs(values) < 0.9 * abs(final)
    if outside[-1]:
        raise MeasureError("the rail ends outside 90% of its final value")
    last = np.nonzero(outside)[0]
    return time[last[-1] + 1] if len(last) else time[0]


def junction_forward_v(columns):
    """Largest forward bias of a well or substrate junction: T, VPOS or VIN above VHI and B above VIN (p+ in an
    n-well), VNEG above B (n+ in the isolated p-well), and T below VSS (n+ of S1N and S3 in the substrate)."""
    n_well = max(np.max(columns[node] - columns["vhi"]) for node in ("top", "vpos", "vin"))
    s5_well = np.max(columns["bottom"] - columns["vin"])
    p_well = np.max(columns["vneg"] - columns["bottom"])
    substrate = np.max(-columns["top"])
    return max(n_well, s5_well, p_well, substrate)


def final_rails(time, columns, tail):
    """Mean VPOS and VNEG over the last tail seconds, and the margin in mV of the nearer rail to its limit."""
    final = {rail: mean(time, columns[rail], time[-1] - tail, time[-1]) for rail in ("vpos", "vneg")}
    return final, 1e3 * min(final["vpos"] - VPOS_MIN, VNEG_MAX - final["vneg"])


def figures(time, columns, tail):
    enable = crossings(time, columns["en"], 0.5 * columns["en"].max(), rising=True)
    if len(enable) != 1:
        raise MeasureError(f"EN rises {len(enable)} times, expected once")
    final, margin = final_rails(time, columns, tail)
    done = max(settled_after(time, columns[rail], final[rail]) for rail in final)
    return {
        "margin_mv": margin,
        "t90_us": 1e6 * (done - enable[0]),
        "junction_fwd_mv": 1e3 * junction_forward_v(columns),
        "vpos_end": final["vpos"],
        "vneg_end": final["vneg"],
    }


def main():
    def options(parser):
        parser.add_argument("--tail", type=float, default=1e-6, help="seconds averaged at the end for the final values")

    def measure(path, chosen):
        time, columns = read(path, COLUMNS)
        return figures(time, columns, chosen.tail)

    command("startup", "startup.txt", options, measure)


if __name__ == "__main__":
    main()
