"""Tests of the CABO measurements on signals with a known answer."""
from pathlib import Path

import numpy as np
import pytest

from cabo import loop, post, waveform
from cabo.table import MeasureError, read

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
STOP = 30e-9


def sine(freq, amplitude=0.3, stop=STOP, phase=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def resonance(freq, centre, quality, gain):
    return gain / (1 + 1j * quality * (freq / centre - centre / freq))


def write(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# frequency and amplitude

def test_frequency_of_a_known_sine():
    time, value = sine(5.5e9)
    assert waveform.frequency(time, value, STOP, 8e-9) == pytest.approx(5.5e9, rel=1e-5)


def test_frequency_tells_half_and_double():
    for freq in (2.75e9, 11e9):
        time, value = sine(freq)
        assert waveform.frequency(time, value, STOP, 8e-9) == pytest.approx(freq, rel=1e-5)


def test_crossings_are_the_rising_edges():
    time, value = sine(1e9, stop=5e-9, phase=-np.pi / 2)
    assert waveform.rising_crossings(time, value)[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert waveform.rising_crossings(time, -value)[0] == pytest.approx(0.75e-9, abs=2e-12)


def test_fundamental_ignores_a_harmonic():
    time, value = sine(5.5e9, 0.3)
    value = value + 0.1 * np.sin(2 * np.pi * 11e9 * time) + 0.05
    assert waveform.fundamental(time, value, STOP, 8e-9, 5.5e9) == pytest.approx(0.3, rel=5e-3)


def test_dbm_of_a_known_sine():
    assert waveform.dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert waveform.dbm(np.sqrt(0.1) / 2) == pytest.approx(-6.0206, abs=1e-3)


def test_startup_of_a_growing_sine():
    time, value = sine(5e9, 1.0)
    edge, growth = 1e-9, 1e-9
    envelope = np.where(time < edge, 0.0, np.minimum(1e-4 * np.exp((time - edge) / growth), 0.5))
    reached = edge + growth * np.log(0.45 / 1e-4)
    measured = waveform.startup(time, value * envelope, edge, 0.5)
    assert measured == pytest.approx(reached - edge, abs=0.25e-9)


def test_startup_that_never_arrives_fails():
    time, value = sine(5e9, 0.2)
    with pytest.raises(MeasureError):
        waveform.startup(time, value, 1e-9, 0.5)


def test_truncated_waveform_fails():
    time, value = sine(5.5e9, stop=20e-9)
    with pytest.raises(MeasureError):
        waveform.frequency(time, value, STOP, 8e-9)
    with pytest.raises(MeasureError):
        waveform.settled_amplitude(time, value, STOP, 8e-9)


def test_peak_of_a_known_sine():
    time, value = sine(5.5e9, 0.3)
    late = np.where(time > STOP - 8e-9, value, 0.1 * value)
    assert waveform.peak(time, late + 0.1, STOP, 8e-9) == pytest.approx(0.4, abs=1e-3)
    early = np.where(time < STOP - 8e-9, value, 0.1 * value)
    assert waveform.peak(time, early + 0.1, STOP, 8e-9) == pytest.approx(0.13, abs=1e-3)


def test_peak_of_a_truncated_waveform_fails():
    time, value = sine(5.5e9, stop=20e-9)
    with pytest.raises(MeasureError):
        waveform.peak(time, value, STOP, 8e-9)


def test_no_oscillation_fails():
    time = np.arange(0, STOP, STEP)
    with pytest.raises(MeasureError):
        waveform.frequency(time, 1e-3 * np.ones_like(time), STOP, 8e-9)


def test_mean_of_a_known_supply():
    time = np.arange(0, STOP + STEP / 2, STEP)
    current = 10e-3 + 1e-3 * np.sin(2 * np.pi * 5.5e9 * time)
    assert waveform.mean(time, current, STOP, 8e-9) == pytest.approx(10e-3, rel=1e-3)


# open loop

def test_resonance_of_known_bandwidth():
    freq = np.linspace(3.5e9, 8e9, 901)
    centre, quality = 5.5e9, 7.0
    found = loop.resonance(freq, resonance(freq, centre, quality, 2.0))
    assert found[0] == pytest.approx(centre, rel=1e-4)
    assert found[1] == pytest.approx(20 * np.log10(2.0), abs=0.01)
    assert found[2] == pytest.approx(quality, rel=0.02)
    assert centre / found[2] == pytest.approx(centre / quality, rel=0.02)


def test_phase_rising_through_zero_is_not_a_resonance():
    freq = np.linspace(3.5e9, 8e9, 901)
    with pytest.raises(MeasureError):
        loop.resonance(freq, np.conj(resonance(freq, 5.5e9, 7.0, 2.0)))


def test_inverted_loop_is_not_a_resonance():
    freq = np.linspace(3.5e9, 8e9, 901)
    with pytest.raises(MeasureError):
        loop.resonance(freq, -resonance(freq, 5.5e9, 7.0, 2.0))


def test_closure_residual_of_a_known_error():
    freq = np.linspace(4e9, 7e9, 61)
    closed = [resonance(freq, 5.5e9, 7.0, 2.0), 0.5 * resonance(freq, 5.5e9, 7.0, 2.0)]
    assert loop.closure_residual(closed, closed) == pytest.approx(0.0)
    # 2% off on the larger node, and 3% of the larger node on the smaller one, in either order
    for order in (1, -1):
        fixture = [closed[0] * 1.02, closed[1] + 0.03 * closed[0]][::order]
        assert loop.closure_residual(fixture, closed[::order]) == pytest.approx(3.0, rel=1e-6)


def test_closure_residual_of_unequal_sweeps_fails():
    freq = np.linspace(4e9, 7e9, 61)
    closed = [resonance(freq, 5.5e9, 7.0, 2.0)]
    with pytest.raises(MeasureError):
        loop.closure_residual([closed[0][:30]], closed)
    with pytest.raises(MeasureError):
        loop.closure_residual(closed + closed, closed)


def test_overlap_picks_the_worst_in_either_order():
    worst_last = [(5.00e9, 5.20e9), (5.12e9, 5.32e9), (5.27e9, 5.47e9)]
    worst_first = [(5.00e9, 5.20e9), (5.15e9, 5.35e9), (5.27e9, 5.47e9)]
    assert loop.overlap(worst_last) == pytest.approx(50e6)
    assert loop.overlap(worst_first) == pytest.approx(50e6)
    assert loop.overlap(worst_last[:2]) == pytest.approx(80e6)


def test_overlap_gap_is_negative():
    assert loop.overlap([(5.0e9, 5.1e9), (5.2e9, 5.3e9)]) == pytest.approx(-100e6)


def test_overlap_out_of_order_fails():
    with pytest.raises(MeasureError):
        loop.overlap([(5.2e9, 5.3e9), (5.0e9, 5.1e9)])


# tables and the post step

def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read(CASES / "garbled_loop.txt", {"frequency": float, "loop": complex})


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", {"time": float})
    path = tmp_path / "settled.txt"
    write(path, ["time", "v(outp)"], [[0, 1e-12], [0, 0]])
    with pytest.raises(MeasureError):
        read(path, {"time": float, "v(outn)": float})


def test_openloop_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    freq = np.linspace(3.5e9, 8e9, 901)
    centres = {}
    for code in range(8):
        for tune in (0, 1):
            centre = 4.8e9 + code * 0.18e9 + (1 - tune) * 0.25e9
            centres[code, tune] = centre
            value = resonance(freq, centre, 7.0, 2.0 + 0.1 * code)
            write(tmp_path / f"loop_{code}_{tune}.txt", ["frequency", "loop", "loop"], [freq, value.real, value.imag])
    for step in range(11):
        centre = 5.6e9 - 0.3e9 * min(step, 5) / 5 - 0.1e9 * max(step - 5, 0) / 5
        value = resonance(freq, centre, 7.0, 2.0)
        write(tmp_path / f"tune_{post.TUNE_STEPS[step]}.txt", ["frequency", "loop", "loop"], [freq, value.real, value.imag])
    wide = np.logspace(7, np.log10(20e9), 200)
    common = 0.3 / (1 + 1j * wide / 1e9)
    for code in range(8):
        scaled = common * (1 + 0.1 * (code == 5))
        write(tmp_path / f"common_{code}.txt", ["frequency", "loop", "loop"], [wide, scaled.real, scaled.imag])
    sweep = np.linspace(4e9, 7e9, 61)
    node = resonance(sweep, 5.5e9, 7.0, 1.0)
    columns, names = [sweep], ["frequency"]
    for name in post.CLOSURE_NODES:
        for value, label in ((node * 1.01, f"v(x3.{name})"), (node, f"v({name}_ref)")):
            columns += [value.real, value.imag]
            names += [label, label]
    write(tmp_path / "closure.txt", names, columns)
    post.openloop(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["f_low_ghz"]) == pytest.approx(4.8, rel=1e-3)
    assert float(figures["f_high_ghz"]) == pytest.approx(4.8 + 7 * 0.18 + 0.25, rel=1e-3)
    assert float(figures["overlap_mhz"]) == pytest.approx(70, abs=1)
    assert float(figures["gain_min_db"]) == pytest.approx(20 * np.log10(2.0), abs=0.02)
    assert float(figures["q_min"]) == pytest.approx(7.0, rel=0.02)
    assert float(figures["cm_gain_max_db"]) == pytest.approx(20 * np.log10(0.33), abs=0.1)
    assert float(figures["kvco_max_mhz_per_v"]) == pytest.approx(500, rel=0.01)
    assert float(figures["upper_half_mhz_per_v"]) == pytest.approx(100 / 0.6, rel=0.01)
    assert float(figures["kvco_sign"]) == -1
    assert float(figures["closure_residual_pct"]) == pytest.approx(1.0, rel=1e-6)


def test_openloop_with_a_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.openloop(tmp_path)
