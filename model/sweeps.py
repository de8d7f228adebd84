import argparse
import csv
import io
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import characterise, equations, size

from . import bench, simulate

BLOCK_FIGURES = (
    "vin_v", "vin_set_v", "r_ldo_ohm", "g_ldo_s", "c_ldo_f",
    "r_s1_ohm", "r_s2_ohm", "r_s3_ohm", "r_s4_ohm", "r_s5_ohm", "r_s6_ohm",
    "c_f_f", "c_t_f", "c_b_f", "c_pos_f", "c_neg_f",
    "q_clk_c", "q_vin_c", "q_pos_c", "q_neg_c", "q_b_c", "t_gap_s",
)
POSITIVE = ("vin_v", "vin_set_v", "c_ldo_f", "r_s1_ohm", "r_s2_ohm", "r_s3_ohm", "r_s4_ohm", "r_s5_ohm", "r_s6_ohm",
            "c_f_f", "c_pos_f", "c_neg_f", "t_gap_s")

# SPECIFICATION ROWS
VPOS_MIN = 3.9  # V
VNEG_MAX = -1.8  # V
RIPPLE_MAX = 100e-3  # V peak-to-peak

# GRID
LOAD = bench.LOAD
DRAWN_FREQUENCY = bench.FCLK
DRAWN_WIDTH = 1.0
FREQUENCIES = tuple(2e6 + 0.5e6 * step for step in range(21))
WIDTHS = tuple(2 ** (step / 4) for step in range(-8, 9))
LOADS = tuple(10e-6 * step for step in range(16))

SWEEP_COLUMNS = ("corner", "f_hz", "width", "vpos", "vneg", "efficiency_pct", "ripple_mv", "iin_ua")
LOAD_COLUMNS = ("corner", "load_ua", "vpos", "vneg", "efficiency_pct", "ripple_mv", "iin_ua")


class SweepError(RuntimeError):
    pass


# BLOCK FIGURES

def read_blocks(path):
    """The block figures of one corner, as the model bench writes them."""
    path = Path(path)
    try:
        blocks = json.loads(path.read_text())
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: not JSON ({error})") from None
    if not isinstance(blocks, dict):
        raise SweepError(f"{path}: not a table of block figures")
    if missing := [name for name in BLOCK_FIGURES if name not in blocks]:
        raise SweepError(f"{path}: no {', '.join(missing)}")

    figures = {}
    for name in BLOCK_FIGURES:
        value = blocks[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{path}: {name} = {value!r} is not a finite number")
        if name in POSITIVE and value <= 0:
            raise SweepError(f"{path}: {name} = {value!r} is out of range")
        figures[name] = float(value)
    return figures


def corner_source(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return corner, Path(path)


def from_bench(path, corner):
    path = Path(path)
    return path.name == "parameters.json" and path.parent.name == corner and path.parent.parent.name == "model"


def source_line(paths):
    """Where each corner's block figures came from, for the title lines."""
    groups = {}
    for corner, path in paths.items():
        label = "the model bench's parameters.json" if from_bench(path, corner) else f"{Path(path).name}, not the model bench"
        groups.setdefault(label, []).append(corner)
    return "; ".join(f"{' and '.join(corners)} from {label}" for label, corners in groups.items())


# ROWS AND OPTIMUM

def missed_rows(row):
    missed = []
    if row["vpos"] < VPOS_MIN:
        missed.append("vpos")
    if row["vneg"] > VNEG_MAX:
        missed.append("vneg")
    if row["ripple_mv"] > 1e3 * RIPPLE_MAX:
        missed.append("ripple")
    return missed


def meets(row):
    return not missed_rows(row)


def optimum(rows):
    """The most efficient point that meets every row."""
    passing = [row for row in rows if meets(row)]
    if not passing:
        raise SweepError("no point meets VPOS, VNEG and ripple together")
    return max(passing, key=lambda row: row["efficiency_pct"])


def frequency_ranges(frequencies):
    """Runs of consecutive grid frequencies, as text in MHz."""
    indices = sorted(FREQUENCIES.index(value) for value in frequencies)
    runs, start = [], None
    for position, index in enumerate(indices):
        if start is None:
            start = index
        if position + 1 == len(indices) or indices[position + 1] != index + 1:
            low, high = FREQUENCIES[start] / 1e6, FREQUENCIES[index] / 1e6
            runs.append(f"{low:g}" if start == index else f"{low:g} to {high:g}")
            start = None
    return ", ".join(runs) + " MHz" if runs else "none"


# FREQUENCY AND WIDTH MARKERS

def charging_frequency(blocks, width=1.0):
    """Complete charging, T/2 = 4.6 (R_S1 + R_S4) Cf, with both switches scaled by width."""
    return equations.complete_charging_frequency((blocks["r_s1_ohm"] + blocks["r_s4_ohm"]) / width, blocks["c_f_f"])


def ripple_floor(blocks, load=LOAD):
    return equations.ripple_bound_frequency(load, blocks["c_pos_f"], RIPPLE_MAX)


def optimum_factor(solved):
    """The sizing optimum of S4 as a multiple of the drawn widths."""
    return solved["optimum_um"] / size.DRAWN_WIDTHS["s4"]


def sized_optimum():
    """W_opt of the sizing equations at tt, on the drawn Cf. This runs the sizing script's own short
    characterisation deck in ngspice."""
    corner = size.CORNERS["tt"]
    devices = characterise.run(corner)
    cf = size.DRAWN_CF_UNITS * size.DRAWN_CF_AREA * devices.mim_density
    return size.solve(devices, corner, cf, 1.0)


# MODEL RUNS

def run_points(compiled, points, jobs):
    """Runs the model at every (corner, blocks, load, frequency, width), jobs runs at a time."""
    def evaluate(point):
        corner, blocks, load, frequency, width = point
        try:
            return simulate.run(compiled, bench.model_inputs(blocks, load, frequency, width))
        except simulate.ModelError as error:
            raise SweepError(f"{corner} at {frequency / 1e6:g} MHz, width {width:.3f}, {1e6 * load:g} uA: "
                             f"{error}") from None

    # Each worker only waits on its own vvp process, so threads keep exactly jobs simulations running.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(evaluate, points))


def sweep(compiled, corners, jobs):
    points = [(corner, blocks, LOAD, frequency, width)
              for corner, blocks in corners.items() for width in WIDTHS for frequency in FREQUENCIES]
    results = run_points(compiled, points, jobs)
    return [{"corner": corner, "f_hz": frequency, "width": width, **found}
            for (corner, _, _, frequency, width), found in zip(points, results)]


def load_curve(compiled, corners, jobs):
    points = [(corner, blocks, load, DRAWN_FREQUENCY, DRAWN_WIDTH) for corner, blocks in corners.items() for load in LOADS]
    results = run_points(compiled, points, jobs)
    return [{"corner": corner, "load_ua": 1e6 * load, **found}
            for (corner, _, load, _, _), found in zip(points, results)]


def drawn_point(rows, corner):
    for row in rows:
        if row["corner"] == corner and row["f_hz"] == DRAWN_FREQUENCY and row["width"] == DRAWN_WIDTH:
            return row
    raise SweepError(f"{corner}: the drawn point is not on the grid")


def write_table(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] if name == "corner" else f"{row[name]:.6g}" for name in columns])


# PLOTS

def save(figure, path):
    """Writes the figure as a palette PNG. Matplotlib's own RGBA file of these plots is close to 100 kB, and 128
    colours keep the contours and text readable at a quarter of that (Pillow comes with matplotlib)."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(128).save(path, optimize=True)


def plot_sweeps(rows, corners, source, markers, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.lines
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, (grid_axes, curve_axes) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    figure.suptitle(f"model at {', '.join(corners)}, {1e6 * LOAD:g} uA per rail, {source}", fontsize=8)
    megahertz = [value / 1e6 for value in FREQUENCIES]

    # EFFICIENCY OVER F AND W AT TT
    typical = {(row["f_hz"], row["width"]): row for row in rows if row["corner"] == "tt"}
    efficiency = [[typical[frequency, width]["efficiency_pct"] for frequency in FREQUENCIES] for width in WIDTHS]
    passing = [[float(meets(typical[frequency, width])) for frequency in FREQUENCIES] for width in WIDTHS]
    filled = grid_axes.contourf(megahertz, WIDTHS, efficiency, levels=10, cmap="viridis")
    figure.colorbar(filled, ax=grid_axes, label="efficiency (%)", pad=0.02)
    grid_axes.contourf(megahertz, WIDTHS, passing, levels=[-0.5, 0.5], colors="none", hatches=["//"])
    grid_axes.contour(megahertz, WIDTHS, passing, levels=[0.5], colors="white", linewidths=1)

    tt = markers["tt"]
    grid_axes.plot([tt["f_cc"] * width / 1e6 for width in WIDTHS], WIDTHS, "w--", lw=1, label="complete charging")
    grid_axes.axvline(tt["ripple_floor"] / 1e6, color="orange", ls=":", lw=1.5, label="ripple bound")
    grid_axes.axhline(markers["w_opt"], color="red", ls="-.", lw=1, label="sized W_opt")
    best = tt["optimum"]
    grid_axes.plot(best["f_hz"] / 1e6, best["width"], "r*", ms=12, clip_on=False, label="optimum")
    grid_axes.plot(DRAWN_FREQUENCY / 1e6, DRAWN_WIDTH, "wo", mec="black", ms=7, clip_on=False, label="drawn")
    grid_axes.set(xscale="linear", yscale="log", xlim=(megahertz[0], megahertz[-1]), ylim=(WIDTHS[0], WIDTHS[-1]),
                  xlabel="clock frequency (MHz)", ylabel="switch width (x drawn)")
    grid_axes.set_yticks([0.25, 0.5, 1, 2, 4], ["0.25", "0.5", "1", "2", "4"])
    grid_axes.yaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    grid_axes.set_title("tt, hatched where a row is missed", fontsize=8)
    grid_axes.legend(fontsize=6, loc="lower right", framealpha=0.7)

    # EFFICIENCY AGAINST F AT THE DRAWN WIDTH
    for corner, colour in zip(corners, ("tab:blue", "tab:red", "tab:green")):
        mark = markers[corner]
        line = sorted((row for row in rows if row["corner"] == corner and row["width"] == DRAWN_WIDTH),
                      key=lambda row: row["f_hz"])
        curve_axes.plot([row["f_hz"] / 1e6 for row in line], [row["efficiency_pct"] for row in line], "-",
                        color=colour, lw=1, label=f"{corner}, complete charging at {mark['f_cc'] / 1e6:.1f} MHz")
        missing = [row for row in line if not meets(row)]
        curve_axes.plot([row["f_hz"] / 1e6 for row in missing], [row["efficiency_pct"] for row in missing], "o",
                        mfc="none", mec=colour, ms=4)
        curve_axes.axvline(mark["f_cc"] / 1e6, color=colour, ls="--", lw=0.8)
        curve_axes.axvline(mark["ripple_floor"] / 1e6, color=colour, ls=":", lw=1.2)
        drawn = mark["drawn"]
        curve_axes.plot(DRAWN_FREQUENCY / 1e6, drawn["efficiency_pct"], "o", color=colour, mec="black", ms=7)
        best = mark["optimum"]
        curve_axes.plot(best["f_hz"] / 1e6, best["efficiency_pct"], "*", color=colour, mec="black", ms=11, clip_on=False)
        curve_axes.annotate(f"W {best['width']:.2f}", (best["f_hz"] / 1e6, best["efficiency_pct"]),
                            textcoords="offset points", xytext=(5, 4), fontsize=6, color=colour)
    curve_axes.set(xlim=(megahertz[0], megahertz[-1]), xlabel="clock frequency (MHz)", ylabel="efficiency (%)")
    curve_axes.set_title("drawn width, hollow where a row is missed", fontsize=8)
    curve_axes.grid(alpha=0.3)
    keys = [matplotlib.lines.Line2D([], [], color="black", ls="--", lw=0.8, label="complete charging"),
            matplotlib.lines.Line2D([], [], color="black", ls=":", lw=1.2, label="ripple bound"),
            matplotlib.lines.Line2D([], [], color="gray", ls="", marker="o", mec="black", label="drawn"),
            matplotlib.lines.Line2D([], [], color="gray", ls="", marker="*", mec="black", ms=9, label="optimum")]
    curve_axes.legend(handles=curve_axes.get_legend_handles_labels()[0] + keys, fontsize=6, loc="upper right")

    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_load(rows, corners, source, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.lines
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, (positive, negative) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    figure.suptitle(f"model at {', '.join(corners)}, {DRAWN_FREQUENCY / 1e6:g} MHz and drawn widths, {source}",
                    fontsize=8)
    for corner, colour in zip(corners, ("tab:blue", "tab:red", "tab:green")):
        line = [row for row in rows if row["corner"] == corner]
        loads = [row["load_ua"] for row in line]
        positive.plot(loads, [row["vpos"] for row in line], "o-", color=colour, ms=3, label=corner)
        negative.plot(loads, [row["vneg"] for row in line], "o-", color=colour, ms=3, label=corner)
    for axes, limit, name in ((positive, VPOS_MIN, "VPOS"), (negative, VNEG_MAX, "VNEG")):
        axes.axhline(limit, color="black", ls="--", lw=1, label=f"{limit:g} V limit")
        low, high = axes.get_ylim()
        axes.set_ylim(min(low, limit - 0.05), max(high, limit + 0.05))
        axes.axvline(1e6 * LOAD, color="gray", ls=":", lw=1)
        axes.set(xlabel="load on each rail (uA)", ylabel=f"{name} (V)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    positive.set_title("VPOS against load", fontsize=8)
    negative.set_title("VNEG against load", fontsize=8)

    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# PRINTOUT

def report(rows, loads, markers, corners):
    print(f"rows: VPOS >= {VPOS_MIN:g} V, VNEG <= {VNEG_MAX:g} V, ripple <= {1e3 * RIPPLE_MAX:g} mV, "
          f"{1e6 * LOAD:g} uA on each rail")
    for corner in corners:
        print(f"{corner}: points that meet every row, by width")
        for width in WIDTHS:
            found = [row["f_hz"] for row in rows if row["corner"] == corner and row["width"] == width and meets(row)]
            print(f"  width {width:.3f}: {frequency_ranges(found)}")

    print(f"sized W_opt at tt: {markers['w_opt']:.3f} of the drawn widths ({markers['w_opt_um']:.1f} um of S4)")
    for corner in corners:
        mark = markers[corner]
        best, drawn = mark["optimum"], mark["drawn"]
        missed = ", ".join(missed_rows(drawn)) or "no row"
        edge = best["f_hz"] in FREQUENCIES[::len(FREQUENCIES) - 1] or best["width"] in WIDTHS[::len(WIDTHS) - 1]
        print(f"{corner}: optimum at {best['f_hz'] / 1e6:g} MHz, width {best['width']:.3f}"
              f"{', on the edge of the grid' if edge else ''}: "
              f"efficiency {best['efficiency_pct']:.2f}%, VPOS {best['vpos']:.3f} V, VNEG {best['vneg']:.3f} V, "
              f"ripple {best['ripple_mv']:.1f} mV")
        print(f"{corner}: drawn point at {DRAWN_FREQUENCY / 1e6:g} MHz, width 1: efficiency {drawn['efficiency_pct']:.2f}%, "
              f"VPOS {drawn['vpos']:.3f} V, VNEG {drawn['vneg']:.3f} V, ripple {drawn['ripple_mv']:.1f} mV, "
              f"misses {missed}")
        print(f"{corner}: complete charging {mark['f_cc'] / 1e6:.2f} MHz at width 1, "
              f"ripple bound {mark['ripple_floor'] / 1e6:.2f} MHz")
        held = [row["load_ua"] for row in loads if row["corner"] == corner and row["vpos"] >= VPOS_MIN
                and row["vneg"] <= VNEG_MAX]
        print(f"{corner}: VPOS and VNEG rows held at loads of {', '.join(f'{value:g}' for value in held) or 'none'} uA")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps")
    parser.add_argument("--blocks", type=corner_source, action="append", required=True, metavar="CORNER=PATH")
    parser.add_argument("--out", type=Path, default=Path("build/sweeps"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        paths = dict(options.blocks)
        if "tt" not in paths:
            raise SweepError("the sweep over f and W needs tt")
        corners = {corner: read_blocks(path) for corner, path in paths.items()}
        source = source_line(paths)

        # RUNS
        compiled = simulate.compile_model(options.out / "model")
        rows = sweep(compiled, corners, options.jobs)
        loads = load_curve(compiled, corners, options.jobs)
        solved = sized_optimum()

        # MARKERS
        markers = {"w_opt": optimum_factor(solved), "w_opt_um": solved["optimum_um"]}
        for corner, blocks in corners.items():
            own = [row for row in rows if row["corner"] == corner]
            markers[corner] = {
                "f_cc": charging_frequency(blocks),
                "ripple_floor": ripple_floor(blocks),
                "optimum": optimum(own),
                "drawn": drawn_point(own, corner),
            }

        write_table(options.out / "sweeps.csv", rows, SWEEP_COLUMNS)
        write_table(options.out / "load.csv", loads, LOAD_COLUMNS)
        plot_sweeps(rows, list(corners), source, markers, options.doc / "model_sweeps.png")
        plot_load(loads, list(corners), source, options.doc / "model_load.png")
    except RuntimeError as error:
        sys.exit(f"model.sweeps: {error}")

    report(rows, loads, markers, list(corners))
    for path in (options.out / "sweeps.csv", options.out / "load.csv", options.doc / "model_sweeps.png",
                 options.doc / "model_load.png"):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
