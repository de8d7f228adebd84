import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import crossings

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
UPPER_LEVELS = [ROOT / "spice" / name for name in ("ldo.spice", "clkgen.spice", "pump.spice")]
OPTIONS = "method=gear reltol=1e-4 klu"  # KLU: same matrices as Sparse 1.3, faster
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT = 1800  # s, a guard against a hung run only

FULL_LOAD = 500e-6  # A, for the LDO's output resistance
DROP = 0.02  # V across each closed switch
MARGIN = 0.2  # V, VPOS and VNEG short of twice and minus VIN
CYCLES = 2  # two-period cycles in drive.sp, settling and then measured
FLATNESS = 0.02  # largest change of a switch current between the halves of its window
RECIPROCITY = 0.01  # largest difference between the two transfer readings of Cf

# Current sign in each plate source while its switch conducts: positive into the source from the plate.
SWITCHES = {"s1": 1, "s4": -1, "s2": -1, "s5": 1, "s3": -1, "s6": -1}
# A gmin or source stepping that fails hands over to the next method, so only its final failure counts.
ERRORS = re.compile(r"error|fatal|abort|(?<!stepping )failed|too many iterations|timestep too small|singular matrix|"
                    r"no such vector|can't|cannot|not found|unknown", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class ExtractError(RuntimeError):
    pass


# RUNS

@dataclass
class Run:
    name: str
    process: subprocess.Popen
    log: Path


def deck_text(deck, header, netlist, params):
    """The run deck: the body's title, the corner and cells, the upper levels, the parameters, then the body."""
    try:
        body = (BENCHES / deck).read_text().split("\n")
    except OSError as error:
        raise ExtractError(f"{deck}: {error.strerror}") from None
    lines = [body[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {path}" for path in UPPER_LEVELS]
    lines += [f".param {name}={float(value):.12g}" for name, value in params.items()]
    lines += [f".options {OPTIONS}", *body[1:]]
    return "\n".join(lines)


def start(folder, deck, header, netlist, params):
    """Writes the deck into folder and starts ngspice on it in the background."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(deck_text(deck, header, netlist, params))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
    return Run(deck, process, log)


def finish(run):
    """Waits for a run and returns its log, or raises on a non-zero exit or any error line."""
    try:
        code = run.process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        run.process.kill()
        run.process.wait()
        raise ExtractError(f"{run.name}: ngspice still running after {TIMEOUT} s") from None
    text = run.log.read_text(errors="replace")
    if code != 0:
        raise ExtractError(f"{run.name}: ngspice exited with {code}, see {run.log}")
    check_log(run.name, text)
    return text


def check_log(name, text):
    if bad := [line.strip() for line in text.split("\n") if ERRORS.search(line)]:
        raise ExtractError(f"{name}: ngspice reported: {bad[0]}")


def simulate(folder, deck, header, netlist, params):
    return finish(start(folder, deck, header, netlist, params))


# PARSING

def values(text, names):
    """The named 'name = number' lines of an ngspice log, each exactly once and finite."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name in found:
            raise ExtractError(f"{name} printed twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise ExtractError(f"{name} printed as '{word}'") from None
        if not math.isfinite(found[name]):
            raise ExtractError(f"{name} printed as '{word}'")
    if missing := [name for name in names if name not in found]:
        raise ExtractError(f"no value for {', '.join(missing)}")
    return found


def table(text, columns, name="waveform"):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return waveform.parse(text, columns, name)
    except waveform.MeasureError as error:
        raise ExtractError(str(error)) from None


def positive(figures, names):
    if bad := [f"{name} = {figures[name]:g}" for name in names if not figures[name] > 0]:
        raise ExtractError(f"not positive: {', '.join(bad)}")


def angular(frequency, fclk):
    if not math.isclose(frequency, fclk, rel_tol=1e-6):
        raise ExtractError(f"AC point at {frequency:g} Hz, not at the clock {fclk:g} Hz")
    return 2 * math.pi * frequency


# FIGURES

def ldo_figures(found, fclk, full_load=FULL_LOAD):
    """Output level, output resistance and the admittance of VLDO at the clock from an injected 1 A."""
    omega = angular(found["ldo_frequency"], fclk)
    impedance = complex(found["ldo_z_real"], found["ldo_z_imag"])
    if impedance == 0:
        raise ExtractError("VLDO shows no AC voltage")
    admittance = 1 / impedance
    figures = {
        "vin_set_v": found["ldo_none_v"],
        "r_ldo_ohm": (found["ldo_none_v"] - found["ldo_full_v"]) / full_load,
        "vin_v": found["ldo_pump_v"],
        "g_ldo_s": admittance.real,
        "c_ldo_f": admittance.imag / omega,
    }
    positive(figures, figures)
    return figures


def cap_figures(found, fclk):
    """Capacitances from the AC currents of the forcing sources at 1 V. ngspice gives a source's current as flowing
    into its + node from the circuit, so the driven source reads -jwC and the grounded one +jwC."""
    omega = angular(found["caps_frequency"], fclk)
    through_b = found["top_b_imag"] / omega
    through_t = found["bottom_t_imag"] / omega
    if not through_b > 0 or not through_t > 0:
        raise ExtractError(f"Cf reads {through_b:g} F from B and {through_t:g} F from T")
    if abs(through_b - through_t) > RECIPROCITY * max(through_b, through_t):
        raise ExtractError(f"Cf reads {through_b:g} F from B but {through_t:g} F from T")
    flying = 0.5 * (through_b + through_t)
    figures = {
        "c_f_f": flying,
        "c_t_f": -found["top_t_imag"] / omega - flying,
        "c_b_f": -found["bottom_b_imag"] / omega - flying,
        "c_pos_f": -found["pos_imag"] / omega,
        "c_neg_f": -found["neg_imag"] / omega,
    }
    positive(figures, figures)
    return figures


def switch_figures(found, drop=DROP, flatness=FLATNESS):
    """On-resistance of each switch as the drop over its plate source's mean current. The current must flow the way
    its switch conducts and be flat across the window."""
    figures = {}
    for switch, sign in SWITCHES.items():
        current = found[f"{switch}_current"]
        if not sign * current > 0:
            raise ExtractError(f"{switch} carries {current:g} A, the wrong way or not at all")
        if (change := drift(found, switch)) > flatness:
            raise ExtractError(f"{switch} current still moves by {100 * change:.2g}% across its window")
        figures[f"r_{switch}_ohm"] = drop / abs(current)
    return figures


def drift(found, switch):
    """Change of a switch current from the first to the second half of its window, relative to its mean."""
    return abs(found[f"{switch}_late"] - found[f"{switch}_early"]) / abs(found[f"{switch}_current"])


def charge_figures(found, cycles=CYCLES):
    """Charge per two-period cycle, positive when drawn from the source. The load on VNEG pushes current into its
    source, so that one counts the other way. T's net charge feeds the link to VHI, which VPOS makes up in
    operation, so it is counted with VPOS."""
    plate_t = sum(found[f"t_{phase}_integral"] for phase in ("charge", "boost", "invert"))
    plate_b = sum(found[f"b_{phase}_integral"] for phase in ("charge", "boost", "invert"))
    figures = {
        "q_clk_c": -found["clk_integral"] / cycles,
        "q_vin_c": -found["core_integral"] / cycles,
        "q_pos_c": -(found["pos_integral"] + plate_t) / cycles,
        "q_neg_c": found["neg_integral"] / cycles,
        "q_b_c": -plate_b / cycles,
    }
    positive(figures, ("q_clk_c", "q_vin_c", "q_pos_c", "q_neg_c"))
    return figures


def phase_gaps(time, phases, level, start, stop, cycles=CYCLES):
    """Each dead time between a phase falling through level inside [start, stop) and the next phase rising through
    it. The phases must run P1, P2, P1, P3 with no overlap, four gaps to a two-period cycle."""
    falls = sorted((edge, name) for name, wave in phases.items()
                   for edge in crossings(time, wave, level, rising=False) if start <= edge < stop)
    rises = sorted((edge, name) for name, wave in phases.items() for edge in crossings(time, wave, level, rising=True))
    if len(falls) != 4 * cycles:
        raise ExtractError(f"{len(falls)} phase ends in the window, expected {4 * cycles}")

    gaps, sequence = [], []
    for fall, name in falls:
        following = [(edge, other) for edge, other in rises if edge > fall]
        if not following:
            raise ExtractError(f"no phase rises after {name} falls at {fall:g} s")
        rise, other = following[0]
        if other == name:
            raise ExtractError(f"{name} rises again at {rise:g} s with no other phase between")
        if any(fall < edge < rise for edge, _ in falls):
            raise ExtractError(f"two phases fall before the next rises at {rise:g} s")
        gaps.append(rise - fall)
        sequence.append(other)
    outer = sequence[1::2] if sequence[0] == "p1" else sequence[0::2]
    inner = sequence[0::2] if sequence[0] == "p1" else sequence[1::2]
    if any(name != "p1" for name in inner) or any(a == b for a, b in zip(outer, outer[1:])) or "p1" in outer:
        raise ExtractError(f"phase order {' '.join(sequence)} is not P1, P2, P1, P3")
    return gaps


def gap_figure(text, vin, start, stop):
    time, phases = table(text, ("p1", "p2", "p3"), "drive_phases.txt")
    gaps = phase_gaps(time, phases, vin / 2, start, stop)
    figures = {"t_gap_s": float(np.mean(gaps))}
    positive(figures, figures)
    return figures


# ALL FIGURES AT ONE CORNER

LDO_VALUES = ("ldo_none_v", "ldo_pump_v", "ldo_full_v", "ldo_z_real", "ldo_z_imag", "ldo_frequency")
CAP_VALUES = ("top_t_imag", "top_b_imag", "bottom_t_imag", "bottom_b_imag", "pos_imag", "neg_imag", "caps_frequency")
SWITCH_VALUES = tuple(f"{switch}_{part}" for switch in SWITCHES for part in ("current", "early", "late"))
DRIVE_VALUES = ("clk_integral", "core_integral", "pos_integral", "neg_integral",
                *(f"{plate}_{phase}_integral" for plate in "tb" for phase in ("charge", "boost", "invert")))


def parameters(folder, header, netlist, vdd, vdig, fclk=6e6, iload_ldo=250e-6):
    """The model's block parameters at one corner, in SI units."""
    folder = Path(folder)
    corner = {"vdd": vdd, "vdig": vdig, "fclk": fclk}

    # LDO
    log = simulate(folder, "ldo.sp", header, netlist, {**corner, "iload": iload_ldo, "ifull": FULL_LOAD})
    figures = ldo_figures(values(log, LDO_VALUES), fclk)
    vin = figures["vin_v"]
    bias = {**corner, "vin": vin, "vpos": 2 * vin - MARGIN, "vneg": -vin + MARGIN}

    # CAPACITANCES
    log = simulate(folder, "caps.sp", header, netlist, bias)
    figures.update(cap_figures(values(log, CAP_VALUES), fclk))

    # SWITCHES
    log = simulate(folder, "switches.sp", header, netlist, {**bias, "drop": DROP})
    figures.update(switch_figures(values(log, SWITCH_VALUES)))

    # GATE AND SHIFTER CHARGE, DEAD TIME
    phases = folder / "drive_phases.txt"
    phases.unlink(missing_ok=True)
    log = simulate(folder, "drive.sp", header, netlist, {**corner, "vin": vin})
    figures.update(charge_figures(values(log, DRIVE_VALUES)))
    try:
        text = phases.read_text()
    except OSError as error:
        raise ExtractError(f"{phases.name}: {error.strerror}") from None
    cycle = 2 / fclk
    figures.update(gap_figure(text, vin, CYCLES * cycle, 2 * CYCLES * cycle))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "blocks"
    try:
        figures = parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDIG"]))
    except ExtractError as error:
        sys.exit(f"extract: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
