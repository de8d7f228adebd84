import json
import os
import sys
from pathlib import Path

from measure.pump import COLUMNS, efficiency_pct
from measure.waveform import MeasureError, mean, read

from . import extract, simulate

FCLK = 6e6  # Hz, the clock of every pump bench
LOAD = 50e-6  # A on each rail
SETTLE = 10e-6  # s of the transistor run before its window
MODEL_SETTLE_CYCLES = 150  # two-period cycles from the ideal rails, about ten output time constants
MODEL_WINDOW_CYCLES = 30


def model_inputs(blocks, load=LOAD, frequency=FCLK, width=1.0):
    """The model's parameters from the block figures at one corner. width scales every switch as drawn: the
    on-resistance goes as 1/W and the core's gate and shifter charge as W, while the clock generator's own charge
    and the plate parasitics, which wiring and the MIM plates dominate, stay."""
    vin = blocks["vin_v"]
    return {
        "f_clk_hz": frequency,
        "t_gap_s": blocks["t_gap_s"],
        **{f"r_s{index}_ohm": blocks[f"r_s{index}_ohm"] / width for index in range(1, 7)},
        **{name: blocks[name] for name in ("c_f_f", "c_t_f", "c_b_f", "c_pos_f", "c_neg_f", "c_ldo_f")},
        "q_vin_c": blocks["q_clk_c"] + width * blocks["q_vin_c"],
        "q_pos_c": width * blocks["q_pos_c"],
        "q_neg_c": width * blocks["q_neg_c"],
        "vin_set_v": blocks["vin_set_v"],
        "r_ldo_ohm": blocks["r_ldo_ohm"],
        "g_ldo_s": blocks["g_ldo_s"],
        "i_pos_a": load,
        "i_neg_a": load,
        "vin_start_v": vin,
        "vpos_start_v": 2 * vin,
        "vneg_start_v": -vin,
        "vcf_start_v": vin,
        "settle_cycles": MODEL_SETTLE_CYCLES,
        "window_cycles": MODEL_WINDOW_CYCLES,
    }


def transistor_figures(path, settle=SETTLE):
    """Mean VPOS and VNEG and the efficiency of the transistor run after settle."""
    time, columns = read(path, COLUMNS)
    stop = time[-1]
    return {
        "vpos": mean(time, columns["vpos"], settle, stop),
        "vneg": mean(time, columns["vneg"], settle, stop),
        "efficiency_pct": efficiency_pct(time, columns, settle, stop),
    }


def agreement(model, transistors):
    """The printed figures: the model's VPOS error in percent of the transistors', and both views side by side."""
    if transistors["vpos"] <= 0:
        raise MeasureError(f"the transistor run ends with VPOS at {transistors['vpos']:g} V")
    return {
        "vpos_error_pct": 100 * abs(model["vpos"] - transistors["vpos"]) / transistors["vpos"],
        "vpos_model": model["vpos"],
        "vpos_transistor": transistors["vpos"],
        "vneg_model": model["vneg"],
        "vneg_transistor": transistors["vneg"],
        "efficiency_model_pct": model["efficiency_pct"],
        "efficiency_transistor_pct": transistors["efficiency_pct"],
        "ripple_model_mv": model["ripple_mv"],
        "vin_droop_model_mv": model["vin_droop_mv"],
    }


# Printed unit of each block figure by its suffix; g_ldo_s is in siemens, not seconds, so it is named alone.
PRINTED = {"g_ldo_s": ("g_ldo_ms", 1e3)}
SUFFIXES = {"_ohm": ("_ohm", 1), "_f": ("_pf", 1e12), "_c": ("_pc", 1e12), "_s": ("_ns", 1e9), "_v": ("_v", 1),
            "_a": ("_ua", 1e6)}


def block_figures(blocks):
    """The block figures in printable units."""
    printed = {}
    for name, value in blocks.items():
        if name in PRINTED:
            label, factor = PRINTED[name]
        else:
            suffix = next((suffix for suffix in SUFFIXES if name.endswith(suffix)), None)
            unit, factor = SUFFIXES[suffix] if suffix else ("", 1)
            label = name[: -len(suffix)] + unit if suffix else name
        printed[label] = value * factor
    return printed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vdig = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDIG"])
    pump = None
    try:
        # TRANSISTOR RUN, ALONGSIDE THE BLOCKS
        pump = extract.start(folder / "pump", "pump.sp", header, netlist, {"vdd": vdd, "vdig": vdig})
        blocks = extract.parameters(folder / "blocks", header, netlist, vdd, vdig, fclk=FCLK)
        (folder / "parameters.json").write_text(json.dumps(blocks, indent=1) + "\n")

        # MODEL
        compiled = simulate.compile_model(folder / "model")
        model = simulate.run(compiled, model_inputs(blocks))

        extract.finish(pump)
        transistors = transistor_figures(folder / "pump" / "pump.txt")
    except (extract.ExtractError, simulate.ModelError, MeasureError) as error:
        sys.exit(f"model: {error}")
    finally:
        if pump is not None and pump.process.poll() is None:
            pump.process.kill()

    for name, value in {**agreement(model, transistors), **block_figures(blocks)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
