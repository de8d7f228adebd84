import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/agapump_crossings.toml"
OUT = Path("build/crossings")
CROSSINGS = ["ss_cold_3v6", "ff_hot_3v0", "ss_hot_3v0_low_rc", "ff_cold_3v6_high_rc"]
EN_CASES = ["ss_cold_3v6_en1v62", "ff_cold_3v6_high_rc_en1v62"]

# Longest first, so the workers finish together. Every run takes the drawn core, extracted as in the sign-off
# configuration, so the crossings compare with the corner figures of the same netlist. startup is left out of the EN cases because its
# function_en_1v62 rows already run it with 1.62 V logic at every crossing.
BENCHES = ["restart", "pump", "startup", "clockgen", "ldo_dc", "ldo_loop"]
EN_BENCHES = ["restart", "clockgen", "ldo_dc", "ldo_loop"]


def jobs(corners, benches):
    chosen = []
    for bench in BENCHES:
        for corner in CROSSINGS + EN_CASES:
            wanted = BENCHES if corner in CROSSINGS else EN_BENCHES
            if bench in wanted and (not corners or corner in corners) and (not benches or bench in benches):
                chosen.append((corner, bench))
    return chosen


def startup_points(corner):
    """The corner's own supply and logic level, and 1.62 V logic beside it. Without this, --corner moves every
    start-up row here, and the 1.62 V rows that set vdd = 3.6 would run a 3.0 V crossing at 3.6 V."""
    found = next(entry for entry in entries(CONFIG, "corner") if entry["name"] == corner)
    levels = sorted({found["params"]["vdig"], 1.62})
    return ["--at", f"vdd={found['vdd']}", "--at", "vdig=" + ",".join(f"{level:g}" for level in levels)]


def run(job):
    corner, bench = job
    folder = OUT / f"{corner}_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    if bench == "startup":
        command += startup_points(corner)
    done = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{corner}_{bench}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    status = "ran" if done.returncode == 0 else f"exit {done.returncode}"
    print(f"{corner} {bench}: {status}", flush=True)
    return done.returncode


def printed(corner, bench):
    """The 'BENCH CORNER ...: name=value, ...' lines of one command, as (variant, figures)."""
    log = OUT / f"{corner}_{bench}.log"
    if not log.exists():
        return []
    found = []
    for line in log.read_text().splitlines():
        if not line.startswith(f"{bench} {corner}") or ": " not in line:
            continue
        head, body = line.split(": ", 1)
        variant = head[len(f"{bench} {corner}"):].strip()
        figures = dict(item.split("=", 1) for item in body.split(", ") if "=" in item)
        found.append((variant, figures))
    return found


def entries(path, key):
    """Every [[key]] entry of a configuration and of the files it includes."""
    text = tomllib.loads(Path(path).read_text())
    included = text.get("include", [])
    found = []
    for child in [included] if isinstance(included, str) else included:
        found += entries(child, key)
    return found + text.get(key, [])


def rows(corner, bench):
    """signoff's own verdict on each row of the run, from its table."""
    table = OUT / f"{corner}_{bench}" / "spec" / "table.md"
    if not table.exists():
        return []
    names = {}
    for row in entries(CONFIG, "spec"):
        names.setdefault(row.get("about", row["name"]), []).append(row["name"])
    found = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            found.append((" or ".join(names.get(cells[0], [cells[0]])), cells))
    return found


def report(chosen):
    corners = list(dict.fromkeys(corner for corner, _ in chosen))
    values = {}
    for corner, bench in chosen:
        for variant, figures in printed(corner, bench):
            for name, value in figures.items():
                values.setdefault((bench, variant, name), {})[corner] = value

    lines = ["| bench | run | figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 3) + "|"]
    for (bench, variant, name), found in values.items():
        cells = [found.get(corner, "") for corner in corners]
        lines.append(f"| {bench} | {variant} | {name} | " + " | ".join(cells) + " |")
    missing = [f"{corner} {bench}" for corner, bench in chosen if not printed(corner, bench)]
    if missing:
        lines += ["", "No figures from: " + ", ".join(missing) + "."]

    lines += ["", "| corner | bench | row | limit | worst | unit | where | status |", "|---|---|---|---|---|---|---|---|"]
    for corner, bench in chosen:
        for name, cells in rows(corner, bench):
            lines.append(f"| {corner} | {bench} | {name} | {cells[1]} | {cells[2]} | {cells[3]} | {cells[4]} | {cells[-1]} |")
    (OUT / "figures.md").write_text("\n".join(lines) + "\n")
    print(f"figures in {OUT / 'figures.md'}")


def main():
    parser = argparse.ArgumentParser(prog="crossings/run.py")
    parser.add_argument("--corner", action="append", default=[], help="only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", default=[], help="only this bench (repeatable)")
    parser.add_argument("--report", action="store_true", help="only rewrite figures.md from earlier runs")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="concurrent simulations, at most the machine's cores")
    options = parser.parse_args()
    if not 1 <= options.jobs <= os.cpu_count():
        sys.exit(f"crossings: between 1 and {os.cpu_count()} concurrent simulations")

    chosen = jobs(options.corner, options.bench)
    if not chosen:
        sys.exit("crossings: no crossing and bench match the selection")
    OUT.mkdir(parents=True, exist_ok=True)

    failed = 0
    if not options.report:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            failed = sum(code != 0 for code in pool.map(run, chosen))
    report(chosen)
    if failed:
        sys.exit(f"crossings: {failed} of {len(chosen)} commands exited non-zero (a missed row also does)")


if __name__ == "__main__":
    main()
