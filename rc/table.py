import argparse
import re
import sys
from pathlib import Path

FIGURES = ("core_vpos", "core_vneg", "core_efficiency_pct")
LDO_FIGURES = ("vout_1ma",)
VIEWS = (("c", "capacitance only"), ("rc", "resistance and capacitance"))
AIM_MV = 20
AIM_POINTS = 1


class TableError(Exception):
    pass


def figures(log, names=FIGURES):
    """The named figures from one ngspice log, by default the core bench's three."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{log}: {error.strerror}") from None
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise TableError(f"{log}: no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise TableError(f"{log}: {name} reads {match[1]!r}") from None
    return found


def log_of(runs, view, corner):
    return Path(runs) / f"{view}_{corner}" / "spec" / "pump_core" / corner / "run.log"


def ldo_log_of(runs, view, corner):
    return Path(runs) / f"ldo_{view}_{corner}" / "spec" / "ldo_block" / corner / "run.log"


def table(runs, corners):
    lines = ["| corner | view | VPOS (V) | VNEG (V) | efficiency (%) |", "|---|---|---|---|---|"]
    misses = []
    for corner in corners:
        both = {view: figures(log_of(runs, view, corner)) for view, _ in VIEWS}
        for view, words in VIEWS:
            values = both[view]
            lines.append(f"| {corner} | {words} | {values['core_vpos']:.3f} | {values['core_vneg']:.3f} | "
                         f"{values['core_efficiency_pct']:.2f} |")
        lost = {name: both["c"][name] - both["rc"][name] for name in FIGURES}
        lost_vneg = both["rc"]["core_vneg"] - both["c"]["core_vneg"]
        lines.append(f"| {corner} | lost to resistance | {1000 * lost['core_vpos']:.0f} mV | {1000 * lost_vneg:.0f} mV | "
                     f"{lost['core_efficiency_pct']:.2f} points |")
        for rail, millivolts in (("VPOS", 1000 * lost["core_vpos"]), ("VNEG", 1000 * lost_vneg)):
            if millivolts > AIM_MV:
                misses.append(f"{corner}: {rail} loses {millivolts:.0f} mV against the {AIM_MV} mV aim")
        if lost["core_efficiency_pct"] > AIM_POINTS:
            misses.append(f"{corner}: efficiency loses {lost['core_efficiency_pct']:.2f} points against the {AIM_POINTS} point aim")
    return "\n".join(lines), misses


def ldo_table(runs, corners):
    lines = ["| corner | view | VLDO at 1 mA (V) |", "|---|---|---|"]
    for corner in corners:
        both = {view: figures(ldo_log_of(runs, view, corner), LDO_FIGURES)["vout_1ma"] for view, _ in VIEWS}
        for view, words in VIEWS:
            lines.append(f"| {corner} | {words} | {both[view]:.4f} |")
        lines.append(f"| {corner} | lost to resistance | {1000 * (both['c'] - both['rc']):.1f} mV |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="core and LDO bench figures of both extractions side by side")
    parser.add_argument("--runs", default="build/rc", help="folder of the c_CORNER, rc_CORNER, ldo_c_CORNER and ldo_rc_CORNER runs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_hot"])
    args = parser.parse_args(argv)
    try:
        text, misses = table(args.runs, args.corners)
        ldo = ldo_table(args.runs, args.corners)
    except TableError as error:
        sys.exit(f"rc table: {error}")
    print(text)
    print()
    print(ldo)
    for miss in misses:
        print(f"missed: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
