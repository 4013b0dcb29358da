"""Zero-phase frequency, loop gain and loaded Q from an open-loop AC sweep, and band overlap."""
import numpy as np

from .table import MeasureError


def zero_phase(freq, loop):
    """Every place where the loop's phase falls through zero, as (frequency, gain in dB, loaded Q).

    Q is half the frequency times the phase slope there, which is the loaded Q of a single
    resonance (Anderson, section "Open loop oscillator design").
    """
    phase = np.unwrap(np.angle(loop))
    found = []
    for index in np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]:
        if loop[index].real <= 0:
            continue
        share = phase[index] / (phase[index] - phase[index + 1])
        f0 = freq[index] + share * (freq[index + 1] - freq[index])
        gain = np.interp(f0, freq[index:index + 2], np.abs(loop[index:index + 2]))
        slope = (phase[index] - phase[index + 1]) / (freq[index + 1] - freq[index])
        found.append((f0, 20 * np.log10(gain), f0 * slope / 2))
    return found


def resonance(freq, loop):
    """The one zero-phase point of a band's sweep; more or none means no clear oscillation."""
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep is not a rising list of frequencies")
    found = zero_phase(freq, loop)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} zero-phase points in {freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz, not one")
    return found[0]


def overlap(bands):
    """Least overlap of adjacent bands, each (low, high) in code order; negative is a gap."""
    if len(bands) < 2:
        raise MeasureError("overlap needs at least two bands")
    for code, ((low, high), (next_low, next_high)) in enumerate(zip(bands[:-1], bands[1:])):
        if next_low <= low or next_high <= high:
            raise MeasureError(f"code {code + 1} does not lie above code {code}")
    return min(high - next_low for (low, high), (next_low, next_high) in zip(bands[:-1], bands[1:]))


def closure_residual(fixture, closed):
    """Largest difference of node voltages between the fixture closed on itself and the closed
    loop, as a share of the closed loop's largest node voltage at the same frequency, in percent.

    `fixture` and `closed` hold the same nodes in the same order, each a complex sweep.
    """
    if len(fixture) != len(closed) or not closed:
        raise MeasureError("the fixture and the closed loop must give the same nodes")
    fixture, closed = np.array(fixture), np.array(closed)
    if fixture.shape != closed.shape or fixture.shape[1] < 2:
        raise MeasureError("the fixture's and the closed loop's sweeps differ in length")
    scale = np.abs(closed).max(axis=0)
    if np.any(scale == 0):
        raise MeasureError("the closed loop has no response at some frequency")
    return 100 * (np.abs(fixture - closed).max(axis=0) / scale).max()
