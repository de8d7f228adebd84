import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Run as a plain script from the project's root, so the measure package is not on the path by itself.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.startup import COLUMNS as STARTUP_COLUMNS  # noqa: E402
from measure.waveform import MeasureError, read  # noqa: E402

SIZE = (6.0, 4.0)  # inches at 100 dpi
DPI = 100
STARTUP_WINDOW_US = 12.0
CORNERS = {"tt": dict(linewidth=1.6, linestyle="-"), "ss_cold": dict(linewidth=0.7, linestyle="--"),
           "ff_hot": dict(linewidth=0.7, linestyle=":")}
RAIL_COLOURS = {"vin": "tab:green", "vpos": "tab:red", "vneg": "tab:blue"}
RAIL_LABELS = {"vin": "VIN", "vpos": "VPOS", "vneg": "VNEG"}
LOOP_COLUMNS = ("ac1.loop_db", "ac1.loop_phase", "loop_db", "loop_phase")
LOOP_LOADS = (("10 uA", "tt_iload_10u", "ac1"), ("245 uA (pump mean)", "tt_iload_10u", ""),
              ("1 mA", "tt_iload_1m", "ac1"))


class CurveError(Exception):
    pass


def curve(x, y, what):
    """The points of a curve, or an error naming it when it is empty or holds a value that is not finite."""
    if len(x) < 2 or len(x) != len(y):
        raise CurveError(f"{what}: fewer than two points to plot")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError(f"{what}: a value that is not finite")
    return x, y


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# START-UP

def startup_waveform(runs, corner):
    path = runs / "startup" / corner / "startup.txt"
    try:
        time, columns = read(path, STARTUP_COLUMNS)
    except MeasureError as error:
        raise CurveError(str(error)) from None
    return 1e6 * time, columns


def startup_curves(runs):
    """Each corner's VIN, VPOS and VNEG over the plotted window, in us and V."""
    curves = {}
    for corner in CORNERS:
        time, columns = startup_waveform(runs, corner)
        shown = time <= STARTUP_WINDOW_US
        curves[corner] = {rail: curve(time[shown], columns[rail][shown], f"startup {corner} {rail}") for rail in RAIL_COLOURS}
    return curves


def startup_plot(curves, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, style in CORNERS.items():
        for rail, colour in RAIL_COLOURS.items():
            label = RAIL_LABELS[rail] if corner == "tt" else None
            axes.plot(*curves[corner][rail], color=colour, label=label, **style)

    axes.axhline(3.9, color="grey", linewidth=0.6, linestyle="-.", label="limits")
    axes.axhline(-1.8, color="grey", linewidth=0.6, linestyle="-.")
    for corner, style in CORNERS.items():
        axes.plot([], [], color="black", label=corner, **style)
    axes.set_xlim(0, STARTUP_WINDOW_US)
    axes.set_xlabel("time (us), EN rises at 1 us")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up from ground, 50 uA loads, extracted core, tt (ss_cold, ff_hot thin)", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="center right")
    save(figure, path)


# LDO LOOP

def loop_table(path):
    """Frequency and the named columns of ldo_loop.txt, written by the ldo_loop bench's wrdata."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    if not lines or lines[0][0] != "frequency":
        raise CurveError(f"{path}: no header line starting with 'frequency'")
    missing = [name for name in LOOP_COLUMNS if name not in lines[0]]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise CurveError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(lines[0]):
        raise CurveError(f"{path}: ragged or too few rows")
    return {name: data[:, index] for index, name in enumerate(lines[0])}


def loop_curves(runs):
    """Loop gain and phase against frequency for each load of LOOP_LOADS."""
    curves = []
    for label, run, plot in LOOP_LOADS:
        table = loop_table(runs / "ldo_loop" / run / "ldo_loop.txt")
        prefix = f"{plot}." if plot else ""
        gain = curve(table["frequency"], table[f"{prefix}loop_db"], f"ldo_loop {label} gain")
        phase = curve(table["frequency"], table[f"{prefix}loop_phase"], f"ldo_loop {label} phase")
        curves.append((label, gain, phase))
    return curves


def loop_plot(curves, path):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for (label, gain, phase), colour in zip(curves, ("tab:blue", "tab:orange", "tab:red")):
        gain_axes.semilogx(*gain, color=colour, linewidth=1.2, label=label)
        phase_axes.semilogx(*phase, color=colour, linewidth=1.2, label=label)

    gain_axes.axhline(0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    phase_axes.axhline(-135, color="grey", linewidth=0.6, linestyle="-.")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("LDO loop with C_LDO and the charge-phase load, schematic, tt", fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.grid(which="both", linewidth=0.3)
    gain_axes.legend(fontsize=7)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(prog="python3 plots/datasheet.py")
    parser.add_argument("--runs", type=Path, required=True, help="signoff spec folder, e.g. build/signoff/agapump/spec")
    parser.add_argument("--ldo", type=Path, help="spec folder of the ldo_loop runs, if not the one of --runs")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()

    # Every file is read before any picture is written, so a failed run leaves doc/ as it was.
    try:
        startup = startup_curves(options.runs)
        loop = loop_curves(options.ldo or options.runs)
    except CurveError as error:
        sys.exit(f"datasheet: {error}")

    options.out.mkdir(parents=True, exist_ok=True)
    startup_plot(startup, options.out / "startup.png")
    loop_plot(loop, options.out / "ldo_loop.png")


if __name__ == "__main__":
    main()
