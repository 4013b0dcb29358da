"""CABO model: frequency, amplitude and phase noise from block runs of the extracted core.

The tank is the closed VCO's small-signal admittance at TP-TN, Y_ss(f; code, VTUNE), less the
coil, which the model adds back from spice/cabo_coil.sp. The pair's describing function is a
correction, dY(f, A) = Y_drive(f, A) - Y_ss(f), from runs that hold TP - TN to a sine of
differential peak amplitude A. The VCO oscillates where

    Y_coil(f) + Y_core(f; code, VTUNE) + dY(f, A) = 0,

the imaginary part giving the frequency and the real part the amplitude. Supply and
temperature enter as linear steps between the block runs at the corner and at its neighbours.

Phase noise is Leeson's equation (Leeson, "A simple model of feedback oscillator noise
spectrum", Proc. IEEE 54, 1966) plus the frequency modulation of each low-frequency node:

    L(df) = 10 log10[(2 F k T / P) (1 + (f0 / (2 Q df))^2) (1 + fc / df) + sum (K v_n)^2 / (2 df^2)]
"""
import re

import numpy as np

from .table import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# coil

def coil_from_netlist(text):
    """Differential inductance and series resistance of cabo_coil's two coupled halves."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in ("lhalf_p", "lhalf_n", "rloss_p", "rloss_n"):
            values[words[0].lower()] = _number(words[3])
        elif len(words) >= 4 and words[0].lower() == "kcoil":
            values["k"] = _number(words[3])
    missing = {"lhalf_p", "lhalf_n", "rloss_p", "rloss_n", "k"} - set(values)
    if missing:
        raise MeasureError(f"cabo_coil: no {', '.join(sorted(missing))}")
    # series-aiding halves: L = L1 + L2 + 2 k sqrt(L1 L2)
    inductance = values["lhalf_p"] + values["lhalf_n"] + 2 * values["k"] * np.sqrt(values["lhalf_p"] * values["lhalf_n"])
    return inductance, values["rloss_p"] + values["rloss_n"]


def coil_admittance(freq, inductance, resistance):
    """Y = 1 / (R + j w L) across the coil's ends, centre tap at AC ground."""
    return 1 / (resistance + 2j * np.pi * np.asarray(freq) * inductance)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


# tank against tune: a C-V fit

# Each varactor segment's C-V is a smooth step whose knee sits where VTUNE passes its
# channel level, so the fit's basis is a line plus steps of fixed width at fixed knees.
KNEES = np.linspace(0.1, 1.2, 7)
KNEE_WIDTH = 0.08


def cv_basis(vtune):
    """Columns 1, V and a logistic step at each knee, for VTUNE in volts."""
    vtune = np.atleast_1d(np.asarray(vtune, float))[:, None]
    return np.hstack([np.ones_like(vtune), vtune, 1 / (1 + np.exp(-(vtune - KNEES) / KNEE_WIDTH))])


def fit_cv(vtune, value, tolerance=0.0):
    """Least-squares weights of the C-V basis for one code's capacitance or conductance.

    Every point must lie within 1.5% of the data's span or `tolerance` of the fit, or the
    tank has a feature that the fit does not follow.
    """
    vtune, value = np.asarray(vtune, float), np.asarray(value, float)
    basis = cv_basis(vtune)
    if len(vtune) < basis.shape[1] + 2:
        raise MeasureError(f"{len(vtune)} tune steps are too few for {basis.shape[1]} weights")
    weights, *_ = np.linalg.lstsq(basis, value, rcond=None)
    residual = np.abs(basis @ weights - value).max()
    allowed = max(0.015 * np.ptp(value), tolerance)
    if residual > allowed:
        raise MeasureError(f"C-V fit misses a point by {residual:.3g}, more than {allowed:.3g}")
    return weights


class Tank:
    """The core's small-signal admittance at TP-TN, coil taken out, at one supply and temperature.

    `freq` is the sweep, `vtune` the tune steps, and `admittance[code]` an array
    [tune step, frequency] of complex Y_core. Capacitance C = Im(Y) / w and conductance
    G = Re(Y) are each fitted against VTUNE at every frequency of the sweep.
    """

    def __init__(self, freq, vtune, admittance):
        self.freq = np.asarray(freq, float)
        self.vtune = np.asarray(vtune, float)
        omega = 2 * np.pi * self.freq
        self.fits = {}
        for code, table in admittance.items():
            table = np.asarray(table)
            if table.shape != (len(self.vtune), len(self.freq)):
                raise MeasureError(f"code {code}: tank table is {table.shape}, not {(len(self.vtune), len(self.freq))}")
            # the fit leaves under 1 fF of the segments' knees, 0.05% of frequency
            capacitance = [fit_cv(self.vtune, table[:, j].imag / omega[j], tolerance=2e-15) for j in range(len(self.freq))]
            conductance = [fit_cv(self.vtune, table[:, j].real, tolerance=3e-6) for j in range(len(self.freq))]
            self.fits[code] = (np.array(capacitance), np.array(conductance))

    def admittance(self, code, vtune):
        """Y_core over the sweep at any VTUNE inside the tune steps."""
        if not self.vtune[0] - 1e-9 <= vtune <= self.vtune[-1] + 1e-9:
            raise MeasureError(f"VTUNE {vtune:.3f} V lies outside the tank runs ({self.vtune[0]} to {self.vtune[-1]} V)")
        capacitance, conductance = self.fits[code]
        basis = cv_basis(vtune)[0]
        return conductance @ basis + 2j * np.pi * self.freq * (capacitance @ basis)


# the pair's describing function

def fundamental(time, value, freq, end, window):
    """Complex amplitude of the component at `freq` over the whole periods that end at `end`."""
    periods = int(np.floor(window * freq + 1e-6))
    if periods < 2:
        raise MeasureError("the window holds fewer than two periods")
    if time[0] > end - periods / freq or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the waveform does not cover {periods} periods before {end * 1e9:.3f} ns")
    grid = np.linspace(end - periods / freq, end, 64 * periods + 1)
    sample = np.interp(grid, time, value)
    return 2 * np.trapezoid(sample * np.exp(-2j * np.pi * freq * grid), grid) / (grid[-1] - grid[0])


def drive_admittance(time, voltage, current, freq, end, window):
    """Admittance that a sine drive sees: fundamental current into the circuit over voltage.

    `current` is the drive source's own branch current, which SPICE counts from its positive
    terminal through the source, so the current into the circuit is its negative.
    """
    return -fundamental(time, current, freq, end, window) / fundamental(time, voltage, freq, end, window)


class Pair:
    """The pair's large-signal correction dY(f, A) at one supply and temperature.

    `correction` is an array [frequency, amplitude] of complex dY at the drive frequencies
    `freq` and differential peak amplitudes `amplitude`; dY is zero at zero amplitude.
    Between amplitudes the correction is a quadratic through the three nearest points; between
    and beyond the two drive frequencies it is linear.
    """

    def __init__(self, freq, amplitude, correction):
        order = np.argsort(amplitude)
        self.freq = np.asarray(freq, float)
        self.amplitude = np.concatenate([[0.0], np.asarray(amplitude, float)[order]])
        correction = np.asarray(correction)[:, order]
        if correction.shape != (len(self.freq), len(self.amplitude) - 1):
            raise MeasureError("the pair's table does not match its frequencies and amplitudes")
        if np.any(np.diff(self.amplitude) <= 0):
            raise MeasureError("the drive amplitudes must be distinct and above zero")
        self.correction = np.concatenate([np.zeros((len(self.freq), 1)), correction], axis=1)

    def at_amplitude(self, amplitude):
        """dY at each drive frequency for one amplitude."""
        if not 0 <= amplitude <= self.amplitude[-1] * (1 + 1e-9):
            raise MeasureError(f"amplitude {amplitude:.3f} V lies outside the drive runs (up to {self.amplitude[-1]} V)")
        nearest = np.argsort(np.abs(self.amplitude - amplitude))[:3]
        return np.array([np.polyval(np.polyfit(self.amplitude[nearest], row[nearest], 2), amplitude) for row in self.correction])

    def admittance(self, freq, amplitude):
        """dY at any frequency, linear in frequency through the drive frequencies."""
        values = self.at_amplitude(amplitude)
        if len(self.freq) == 1:
            return np.full(np.shape(freq), values[0])
        slope = (values[1] - values[0]) / (self.freq[1] - self.freq[0])
        return values[0] + slope * (np.asarray(freq) - self.freq[0])

    def grid(self, freq, amplitudes):
        """dY as [amplitude, frequency] over a sweep and a list of amplitudes."""
        return np.array([self.admittance(freq, amplitude) for amplitude in amplitudes])


# supply and temperature

def blend(tables, vdd0, temp0, vdd, temp):
    """A quantity at (vdd, temp) from its values at the corner (vdd0, temp0) and neighbours.

    `tables` maps (vdd, temp) to an array. Supply is piecewise linear through the runs at the
    corner's temperature; temperature is a linear step through the one run at another
    temperature and the corner's supply, added on.
    """
    base = np.asarray(tables[vdd0, temp0])
    supplies = sorted(v for v, t in tables if t == temp0)
    if vdd < supplies[0] - 1e-9 or vdd > supplies[-1] + 1e-9:
        raise MeasureError(f"{vdd} V lies outside the supplies of the runs ({supplies[0]} to {supplies[-1]} V)")
    stacked = np.array([tables[v, temp0] for v in supplies])
    index = np.clip(np.searchsorted(supplies, vdd) - 1, 0, len(supplies) - 2) if len(supplies) > 1 else 0
    if len(supplies) > 1:
        share = (vdd - supplies[index]) / (supplies[index + 1] - supplies[index])
        value = stacked[index] + share * (stacked[index + 1] - stacked[index])
    else:
        value = base
    others = [t for v, t in tables if v == vdd0 and t != temp0]
    if others and temp != temp0:
        step = (np.asarray(tables[vdd0, others[0]]) - base) / (others[0] - temp0)
        value = value + step * (temp - temp0)
    elif temp != temp0:
        raise MeasureError(f"no run at another temperature to reach {temp} C")
    return value


# oscillation

def oscillation(freq, admittance, amplitudes):
    """Frequency and amplitude where Y(f, A) = 0.

    `admittance` holds the whole admittance as [amplitude, frequency] over `amplitudes` and
    `freq`. At each amplitude the frequency is where the susceptance rises through zero; the
    amplitude is where the conductance at that frequency rises through zero. The pair's
    small-signal capacitance is the least, so at the smallest amplitudes the resonance may lie
    above the sweep; those amplitudes are left out. Returns (f, A), or None when the
    conductance is already positive at the least amplitude left (no start-up).
    """
    found, kept = [], []
    for amplitude, y in zip(amplitudes, admittance):
        crossing = np.nonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))[0]
        if len(crossing) > 1:
            raise MeasureError(f"{len(crossing)} resonances over {freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz at {amplitude:.3f} V, not one")
        if not len(crossing):
            if found:
                raise MeasureError(f"the resonance leaves the sweep at {amplitude:.3f} V")
            continue
        j = crossing[0]
        share = -y.imag[j] / (y.imag[j + 1] - y.imag[j])
        found.append((freq[j] + share * (freq[j + 1] - freq[j]), y.real[j] + share * (y.real[j + 1] - y.real[j])))
        kept.append(amplitude)
    if len(found) < 2:
        raise MeasureError(f"no resonance over {freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz")
    amplitudes = np.array(kept)
    freqs, conductance = np.array(found).T
    if conductance[0] >= 0:
        return None
    turn = np.nonzero((conductance[:-1] < 0) & (conductance[1:] >= 0))[0]
    if not len(turn):
        raise MeasureError(f"the conductance is still negative at {amplitudes[-1]:.3f} V, the largest amplitude of the runs")
    k = turn[0]
    share = -conductance[k] / (conductance[k + 1] - conductance[k])
    return freqs[k] + share * (freqs[k + 1] - freqs[k]), amplitudes[k] + share * (amplitudes[k + 1] - amplitudes[k])


def sensitivity(jacobian_f, jacobian_a, change):
    """Frequency step for a small admittance change at the oscillation point.

    Y(f, A) = 0 moves by dY; the real and imaginary parts of
    (dY/df) df + (dY/dA) dA = -dY give df and dA.
    """
    matrix = np.array([[jacobian_f.real, jacobian_a.real], [jacobian_f.imag, jacobian_a.imag]])
    step = np.linalg.solve(matrix, -np.array([change.real, change.imag]))
    return step[0]


# phase noise

def leeson(offset, f0, quality, noise_factor, power, flicker_corner, temp):
    """Leeson's single-sideband phase noise, as a power ratio per Hz.

    L = (2 F k T / P) (1 + (f0 / (2 Q df))^2) (1 + fc / df)

    The constant is four times that of Leeson's original form (0.5 F k T / P). The phase
    diffusion of the whole VCO under a known white current (make diffusion) lies 0.4 dB
    from this form and 6.5 dB from the original, so this one stands.
    """
    offset = np.asarray(offset, float)
    if quality <= 0 or power <= 0 or noise_factor <= 0:
        raise MeasureError("Leeson needs a positive Q, power and noise factor")
    floor = 2 * noise_factor * BOLTZMANN * (temp + KELVIN) / power
    return floor * (1 + (f0 / (2 * quality * offset)) ** 2) * (1 + flicker_corner / offset)


def fm_term(sensitivity_hz_per_v, density_v, offset):
    """Phase noise of a node's noise frequency-modulating the carrier: (K v_n)^2 / (2 df^2)."""
    return (sensitivity_hz_per_v * np.asarray(density_v)) ** 2 / (2 * np.asarray(offset, float) ** 2)


def tank_power(conductance, amplitude):
    """Power in the tank's loss: P = G A^2 / 2 for differential peak amplitude A."""
    return conductance * amplitude**2 / 2


def noise_factor(noise_current, conductance, temp):
    """Whole tank noise against the tank loss's own: F = i_n^2 / (4 k T G)."""
    return noise_current**2 / (4 * BOLTZMANN * (temp + KELVIN) * conductance)


def flicker_corner(freq, density):
    """Corner of a spectrum S(f) = a (1 + fc / f), from a least-squares fit of a + b / f to S = v_n^2."""
    freq, power = np.asarray(freq, float), np.asarray(density, float) ** 2
    (white, pink), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(freq), 1 / freq]), power, rcond=None)
    if white <= 0 or pink < 0:
        raise MeasureError(f"the spectrum is not white plus 1/f (a = {white:.3g}, b = {pink:.3g})")
    return pink / white


def dbc(ratio):
    return 10 * np.log10(ratio)


def worst(points, key):
    """The point with the greatest value of `key` (the worst phase noise is the highest)."""
    if not points:
        raise MeasureError("no point to judge")
    return max(points, key=lambda point: point[key])
