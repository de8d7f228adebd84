import numpy as np

from .spectrum import rejection_db
from .waveform import MeasureError, command, mean, read, window

COLUMNS = ("vdd", "vin", "iin", "vpos", "ipos", "vneg", "ineg")


def efficiency_pct(time, columns, start, stop):
    """Power into both loads over power drawn from VIN. ipos flows out of VPOS into its load, ineg out of the
    load into VNEG, and iin from the LDO into the pump."""
    power_in = mean(time, columns["vin"] * columns["iin"], start, stop)
    power_out = mean(time, columns["vpos"] * columns["ipos"], start, stop) - mean(time, columns["vneg"] * columns["ineg"], start, stop)
    if power_in <= 0:
        raise MeasureError(f"the pump draws no power from VIN ({power_in:g} W)")
    return 100 * power_out / power_in


def figures(time, columns, settle, frequency, periods):
    stop = time[-1]
    _, vpos = window(time, columns["vpos"], settle, stop)
    _, vin = window(time, columns["vin"], settle, stop)
    found = {
        "vpos": mean(time, columns["vpos"], settle, stop),
        "vneg": mean(time, columns["vneg"], settle, stop),
        "efficiency_pct": efficiency_pct(time, columns, settle, stop),
        "ripple_mv": 1e3 * (vpos.max() - vpos.min()),
        "vin_droop_mv": 1e3 * (mean(time, columns["vin"], settle, stop) - vin.min()),
    }
    start = stop - periods / frequency
    if start >= settle * (1 - 1e-9):
        found["rejection_db"] = rejection_db(time, columns["vdd"], columns["vpos"], frequency, start, stop)
    return found


def main():
    def options(parser):
        parser.add_argument("--settle", type=float, default=10e-6, help="seconds before the measured window")
        parser.add_argument("--frequency", type=float, default=50e3, help="supply ripple, Hz")
        parser.add_argument("--periods", type=int, default=2, help="whole ripple periods in the Fourier window")

    def measure(path, chosen):
        time, columns = read(path, COLUMNS)
        return figures(time, columns, chosen.settle, chosen.frequency, chosen.periods)

    command("pump", "pump.txt", options, measure)


if __name__ == "__main__":
    main()
