"""Tests of the phase-diffusion fit on a sine whose phase walks with a known constant."""
import numpy as np
import pytest

from cabo import diffusion
from cabo.table import MeasureError

F0 = 5.85e9
CONSTANT = 2.0e6  # rad^2/s
STEP = 5e-12
LENGTH = 400e-9


def walk(seed, constant=CONSTANT, length=LENGTH, drift=0.0):
    """A unit sine at F0 from a random phase, whose phase takes Gaussian steps of variance c dt,
    sampled every 5 ps; `drift` adds a phase common to every seed, drift (t / length)^2 rad."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, length, STEP)
    phase = rng.uniform(0, 2 * np.pi) + np.cumsum(rng.normal(0, np.sqrt(constant * STEP), len(time)))
    return time, np.sin(2 * np.pi * F0 * time + phase + drift * (time / length) ** 2)


def records(constant=CONSTANT, seeds=tuple(range(11, 23)), length=LENGTH, drift=0.0):
    return [walk(seed, constant, length, drift) for seed in seeds]


def test_returns_the_constant_within_ten_percent():
    f0, constant, spread, _ = diffusion.diffusion(records())
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert constant == pytest.approx(CONSTANT, rel=0.10)
    assert 0 < spread < 0.2 * CONSTANT


def test_tells_a_factor_of_two():
    _, once, _, _ = diffusion.diffusion(records())
    _, twice, _, _ = diffusion.diffusion(records(2 * CONSTANT))
    assert twice / once == pytest.approx(2.0, rel=0.15)


def test_a_drift_common_to_every_seed_is_taken_off():
    # 3 rad over the record, about 80 ps of timing: far over the walk's own 2 ps
    _, plain, _, _ = diffusion.diffusion(records())
    _, drifting, _, _ = diffusion.diffusion(records(drift=3.0))
    assert drifting == pytest.approx(plain, rel=0.02)


def test_phase_noise_of_the_constant():
    # L(1 MHz) = c / (4 pi^2 df^2)
    assert diffusion.phase_noise(4 * np.pi**2 * 1e12 * 1e-9, 1e6) == pytest.approx(1e-9)


def test_truncated_record_fails():
    short = records(length=30e-9)
    with pytest.raises(MeasureError, match="fewer than"):
        diffusion.diffusion(short)


def test_garbled_record_fails():
    time, value = walk(21)
    value = value.copy()
    value[5000] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        diffusion.diffusion([(time, value), walk(22)])


def test_time_that_does_not_rise_fails():
    time, value = walk(23)
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="does not rise"):
        diffusion.diffusion([(time, value), walk(24)])


def test_missing_cycles_fail():
    time, value = walk(25)
    value = value.copy()
    value[(time > 100e-9) & (time < 100.5e-9)] = 0.5
    with pytest.raises(MeasureError, match="crossing is missing"):
        diffusion.diffusion([(time, value), walk(26)])


def test_two_records_fail():
    with pytest.raises(MeasureError, match="three records"):
        diffusion.diffusion(records(seeds=(31, 32)))
