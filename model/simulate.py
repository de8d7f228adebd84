import math
import re
import subprocess
from pathlib import Path

SOURCES = sorted(Path(__file__).resolve().parent.glob("*.sv"))

# Each parameter of the model, with its unit
PARAMETERS = {
    "f_clk_hz": "Hz", "t_gap_s": "s",
    "r_s1_ohm": "Ohm", "r_s2_ohm": "Ohm", "r_s3_ohm": "Ohm", "r_s4_ohm": "Ohm", "r_s5_ohm": "Ohm", "r_s6_ohm": "Ohm",
    "c_f_f": "F", "c_t_f": "F", "c_b_f": "F", "c_pos_f": "F", "c_neg_f": "F", "c_ldo_f": "F",
    "q_vin_c": "C", "q_pos_c": "C", "q_neg_c": "C",
    "vin_set_v": "V", "r_ldo_ohm": "Ohm", "g_ldo_s": "S",
    "i_pos_a": "A", "i_neg_a": "A",
    "vin_start_v": "V", "vpos_start_v": "V", "vneg_start_v": "V", "vcf_start_v": "V",
    "settle_cycles": "", "window_cycles": "",
}
FIGURES = ("vpos", "vneg", "vin", "iin_ua", "efficiency_pct", "ripple_mv", "vin_droop_mv")


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    """Builds the model once into folder and returns the compiled file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "agapump_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


def arguments(parameters):
    if missing := [name for name in PARAMETERS if name not in parameters]:
        raise ModelError(f"the model needs {', '.join(missing)}")
    if unknown := [name for name in parameters if name not in PARAMETERS]:
        raise ModelError(f"the model has no parameter {', '.join(unknown)}")
    bad = [name for name, value in parameters.items() if not math.isfinite(float(value))]
    if bad:
        raise ModelError(f"not a finite number: {', '.join(bad)}")
    return [f"+{name}={float(value):.9g}" for name, value in parameters.items()]


def parse(text):
    """The model's figures from its printout: every figure once, as a finite number."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"the model printed {name} = {value}") from None
        if not math.isfinite(number):
            raise ModelError(f"the model printed {name} = {value}")
        if name in found:
            raise ModelError(f"the model printed {name} twice")
        found[name] = number
    if missing := [name for name in FIGURES if name not in found]:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def run(compiled, parameters):
    done = subprocess.run(["vvp", "-n", str(compiled), *arguments(parameters)], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model failed:\n{done.stdout}{done.stderr}")
    return parse(done.stdout)
