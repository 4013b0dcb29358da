"""Frequency, amplitude and start-up of an oscillator's transient."""
import numpy as np

from .table import MeasureError


def _window(time, end, window):
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"waveform ends at {time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    if time[0] > end - window:
        raise MeasureError(f"waveform starts at {time[0] * 1e9:.3f} ns, inside the {window * 1e9:.3f} ns window")
    return (time >= end - window) & (time <= end)


def rising_crossings(time, value):
    """Times at which the value rises through zero, by linear interpolation."""
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, end, window, least_cycles=8):
    """Mean frequency from the rising zero crossings inside the last `window` before `end`."""
    inside = _window(time, end, window)
    crossings = rising_crossings(time[inside], value[inside])
    if len(crossings) < least_cycles + 1:
        raise MeasureError(f"{len(crossings)} rising crossings in the window, fewer than {least_cycles + 1}")
    periods = np.diff(crossings)
    if periods.std() > 0.05 * periods.mean():
        raise MeasureError(f"periods vary by {100 * periods.std() / periods.mean():.1f}%: not a steady oscillation")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def fundamental(time, value, end, window, freq):
    """Amplitude of the component at `freq`, over the whole periods that fit the window."""
    _window(time, end, window)
    cycles = int(np.floor(window * freq + 1e-6))
    if cycles < 1:
        raise MeasureError("the window holds no whole period")
    start = end - cycles / freq
    grid = np.linspace(start, end, 64 * cycles + 1)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * freq * grid
    cosine = np.trapezoid(sample * np.cos(phase), grid)
    sine = np.trapezoid(sample * np.sin(phase), grid)
    return 2 * np.hypot(cosine, sine) / (end - start)


def cycle_amplitudes(time, value):
    """Half the peak-to-peak value of each period between rising zero crossings, at its end time."""
    crossings = rising_crossings(time, value)
    ends, amplitudes = [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 4:
            continue
        ends.append(stop)
        amplitudes.append((value[inside].max() - value[inside].min()) / 2)
    return np.array(ends), np.array(amplitudes)


def settled_amplitude(time, value, end, window):
    """Mean cycle amplitude inside the last `window` before `end`."""
    inside = _window(time, end, window)
    ends, amplitudes = cycle_amplitudes(time[inside], value[inside])
    if len(amplitudes) < 4:
        raise MeasureError("fewer than four whole cycles in the window")
    return amplitudes.mean()


def startup(time, value, edge, final, share=0.9):
    """Time from `edge` until a cycle first reaches `share` of the `final` amplitude."""
    ends, amplitudes = cycle_amplitudes(time, value)
    reached = np.nonzero((ends > edge) & (amplitudes >= share * final))[0]
    if not len(reached):
        raise MeasureError(f"no cycle reached {100 * share:.0f}% of the final amplitude after the edge")
    return ends[reached[0]] - edge


def mean(time, value, end, window):
    """Time average over the last `window` before `end`."""
    inside = _window(time, end, window)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def peak(time, value, end, window):
    """Largest value inside the last `window` before `end`."""
    inside = _window(time, end, window)
    return value[inside].max()


def dbm(amplitude, load=50.0):
    """Power of a sine of this amplitude into the load, in dBm."""
    if amplitude <= 0:
        raise MeasureError("no output")
    return 10 * np.log10(amplitude**2 / (2 * load) / 1e-3)
