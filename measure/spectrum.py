import numpy as np

from .waveform import MeasureError, window


def component(time, values, frequency, start, stop):
    """Complex amplitude of one frequency over a window of whole periods, by trapezoidal integration over the
    simulator's own (uneven) time points."""
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window of {(stop - start) * 1e6:g} us is not a whole number of periods at {frequency:g} Hz")
    times, part = window(time, values, start, stop)
    return 2 * np.trapezoid(part * np.exp(-2j * np.pi * frequency * times), times) / (stop - start)


def rejection_db(time, source, output, frequency, start, stop):
    """How far the output's component at one frequency lies below the source's, in dB (positive is rejection)."""
    into = abs(component(time, source, frequency, start, stop))
    out = abs(component(time, output, frequency, start, stop))
    if into == 0:
        raise MeasureError(f"the source has no component at {frequency:g} Hz")
    if out == 0:
        raise MeasureError(f"the output has exactly no component at {frequency:g} Hz")
    return 20 * np.log10(into / out)
