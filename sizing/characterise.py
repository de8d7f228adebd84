import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE_WIDTH = 10.0  # um, one finger
LENGTH = 0.5  # um, the g5v0d10v5 minimum
MIM_SIDE = 30.0  # um
DROP = 0.05  # V across a closed switch while Ron is read

# Each switch at the middle of its conduction: (kind, drain, source, bulk, gate off, gate on), with VIN = 2.2 V,
# VHI = 4.4 V, VPOS = 4.2 V and VNEG = -2.0 V.
OPERATING_POINTS = {
    "s1n": ("n", "vin+drop", "vin", "0", "0", "vhi"),
    "s1p": ("p", "vin-drop", "vin", "vhi", "vhi", "0"),
    "s2": ("p", "vpos", "vpos+drop", "vhi", "vhi", "0"),
    "s3": ("n", "drop", "0", "0", "0", "vin"),
    "s4": ("n", "drop", "0", "vneg", "vneg", "vin"),
    "s5": ("p", "vin-drop", "vin", "vin", "vin", "0"),
    "s6": ("n", "vneg+drop", "vneg", "vneg", "vneg", "vin"),
}


@dataclass
class Corner:
    process: str = "tt"
    cap: str = "nom"
    temp: float = 27.0
    vin: float = 2.2


@dataclass
class Devices:
    resistance_width: dict  # Ohm um at the operating point
    gate_energy: dict  # J per um per toggle pair (on then off), at the gate's own swing
    mim_density: float  # F per um2, with its perimeter share at MIM_SIDE
    gate_charge: dict  # C per um for one edge at the gate's own swing
    shifter_charge: dict  # C drawn from VHI (pos) or VNEG (neg) by one unloaded shifter over one input pulse


def deck(corner):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    lines = [
        "* g5v0d10v5 switch and MIM characterisation",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {models}/parameters_fet_{corner.process}.spice",
        f".include {models}/parameters_res_nom.spice",
        f".include {models}/parameters_cap_{corner.cap}.spice",
        *(f".include {models}/models_{part}.spice" for part in ("global", "fet", "capacitors")),
        f".temp {corner.temp}",
        f".param vin={corner.vin} vhi={2 * corner.vin} vpos={2 * corner.vin - 0.2} vneg={-corner.vin + 0.2} drop={DROP}",
    ]
    for name, (kind, drain, source, bulk, off, on) in OPERATING_POINTS.items():
        model = f"sky130_fd_pr__{kind}fet_g5v0d10v5"
        area = PROBE_WIDTH * 0.29
        lines += [
            f"vd_{name} d_{name} 0 {{{drain}}}",
            f"vs_{name} s_{name} 0 {{{source}}}",
            f"vb_{name} b_{name} 0 {{{bulk}}}",
            f"vg_{name} g_{name} 0 pwl(0 {{{off}}} 10n {{{off}}} 11n {{{on}}})",
            f"x{name} d_{name} g_{name} s_{name} b_{name} {model} w={PROBE_WIDTH} l={LENGTH} ad={area} as={area} "
            f"pd={2 * (PROBE_WIDTH + 0.29)} ps={2 * (PROBE_WIDTH + 0.29)}",
        ]
    lines += [
        f"xmim top 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE} l={MIM_SIDE}",
        "vmim top 0 pwl(0 0 10n 0 11n 1)",
    ]

    # SHIFTERS, ONE INPUT PULSE
    lines += [
        f".include {ROOT}/build/xschem/lvlshift_pos.spice",
        f".include {ROOT}/build/xschem/lvlshift_neg.spice",
        "vsh_vin sh_vin 0 {vin}",
        "vsh_vhi sh_vhi 0 {vhi}",
        "vsh_vneg sh_vneg 0 {vneg}",
        "vsh_in sh_in 0 pwl(0 0 10n 0 11n {vin} 19n {vin} 20n 0)",
        "xsh_pos sh_in sh_pos sh_posb sh_vin sh_vhi 0 lvlshift_pos",
        "xsh_neg sh_in sh_neg sh_vin sh_vneg 0 lvlshift_neg",
        ".tran 10p 30n",
        ".meas tran q_shift_pos integ i(vsh_vhi) from=9n to=29n",
        ".meas tran q_shift_neg integ i(vsh_vneg) from=9n to=29n",
    ]
    for name in OPERATING_POINTS:
        lines += [
            f".meas tran id_{name} find i(vd_{name}) at=29n",
            f".meas tran q_{name} integ i(vg_{name}) from=9n to=29n",
        ]
    lines += [".meas tran q_mim integ i(vmim) from=9n to=29n", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, folder=None):
    """Runs the deck in ngspice at one corner and returns the figures per um of width."""
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / "characterise.sp").write_text(deck(corner))
        (where / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        done = subprocess.run(["ngspice", "-b", "characterise.sp"], cwd=where, capture_output=True, text=True, timeout=600)
        return parse(done.stdout + done.stderr, corner)


def parse(text, corner):
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}
    wanted = [f"{kind}_{name}" for name in OPERATING_POINTS for kind in ("id", "q")] + ["q_mim", "q_shift_pos", "q_shift_neg"]
    if missing := [name for name in wanted if name not in found]:
        raise RuntimeError(f"characterisation printed no {', '.join(missing)}")

    swings = {"n": {"0": 0, "vin": corner.vin, "vhi": 2 * corner.vin, "vneg": -corner.vin + 0.2},
              "p": {"0": 0, "vin": corner.vin, "vhi": 2 * corner.vin}}
    resistance, energy, charge = {}, {}, {}
    for name, (kind, drain, source, bulk, off, on) in OPERATING_POINTS.items():
        current = abs(found[f"id_{name}"])
        if current <= 0:
            raise RuntimeError(f"{name} conducts nothing at its operating point")
        resistance[name] = DROP / current * PROBE_WIDTH
        swing = abs(swings[kind][on] - swings[kind][off])
        charge[name] = abs(found[f"q_{name}"]) / PROBE_WIDTH
        energy[name] = charge[name] * swing
    density = abs(found["q_mim"]) / MIM_SIDE ** 2
    if density <= 0:
        raise RuntimeError("the MIM probe took no charge")
    shifters = {side: abs(found[f"q_shift_{side}"]) for side in ("pos", "neg")}
    if min(shifters.values()) <= 0:
        raise RuntimeError("a shifter drew no charge from its rail")
    return Devices(resistance, energy, density, charge, shifters)
