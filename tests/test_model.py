"""Tests of the CABO model on cases with a known answer."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cabo import model, modelbench
from cabo.table import MeasureError, read

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(4.4e9, 7e9, 53)
TUNES = np.array(modelbench.TUNE_STEPS)


def lc_tank(capacitance, inductance=0.855e-9, conductance=3e-3):
    """Y of a parallel LC with loss, coil and core apart as the model holds them."""
    return conductance + 2j * np.pi * FREQ * capacitance


# Leeson and FM by hand

def test_leeson_worked_by_hand():
    # 2 F k T / P = 2 x 4 x 1.380649e-23 x 300 / 1e-3 = 3.3136e-17 (-164.80 dB);
    # (f0 / (2 Q df))^2 = (5.85e9 / (2 x 6 x 1e6))^2 = 237656.25 (53.76 dB); 1 + fc / df = 1.5 (1.76 dB)
    value = model.leeson(1e6, 5.85e9, 6.0, 4.0, 1e-3, 0.5e6, 300 - model.KELVIN)
    assert model.dbc(value) == pytest.approx(-164.7966 + 10 * np.log10(1 + 237656.25) + 1.7609, abs=0.01)
    assert model.dbc(value) == pytest.approx(-109.28, abs=0.02)
    # a factor of 2 in Q or in P moves it by 6 or 3 dB
    assert model.dbc(model.leeson(1e6, 5.85e9, 12.0, 4.0, 1e-3, 0.5e6, 300 - model.KELVIN)) == pytest.approx(-115.30, abs=0.02)
    assert model.dbc(model.leeson(1e6, 5.85e9, 6.0, 4.0, 2e-3, 0.5e6, 300 - model.KELVIN)) == pytest.approx(-112.29, abs=0.02)


def test_leeson_refuses_no_power():
    with pytest.raises(MeasureError):
        model.leeson(1e6, 5.85e9, 6.0, 4.0, 0.0, 0.0, 27)


def test_fm_term_of_known_gain_and_noise():
    # K v_n = 100 MHz/V x 10 nV = 1 Hz/rtHz; 1 / (2 x (1e6)^2) = 5e-13 (-123.01 dBc/Hz)
    assert model.dbc(model.fm_term(100e6, 10e-9, 1e6)) == pytest.approx(-123.0103, abs=1e-3)
    assert model.dbc(model.fm_term(100e6, 10e-9, 1e5)) == pytest.approx(-103.0103, abs=1e-3)


def test_tank_power_and_noise_factor():
    assert model.tank_power(4e-3, 1.0) == pytest.approx(2e-3)
    # the loss's own noise, 4 k T G, is F = 1
    own = np.sqrt(4 * model.BOLTZMANN * 300 * 4e-3)
    assert model.noise_factor(own, 4e-3, 300 - model.KELVIN) == pytest.approx(1.0)
    assert model.noise_factor(2 * own, 4e-3, 300 - model.KELVIN) == pytest.approx(4.0)


def test_flicker_corner_of_a_known_spectrum():
    freq = np.logspace(3, 8, 51)
    density = np.sqrt(1e-18 * (1 + 3e5 / freq))
    assert model.flicker_corner(freq, density) == pytest.approx(3e5, rel=1e-6)


def test_rising_spectrum_is_not_flicker():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError):
        model.flicker_corner(freq, np.sqrt(1e-18 * freq / 1e3))


def test_worst_point_in_either_order():
    better, worse = {"code": 6, "pn_1mhz_dbc": -112.4}, {"code": 7, "pn_1mhz_dbc": -110.1}
    assert model.worst([better, worse], "pn_1mhz_dbc")["code"] == 7
    assert model.worst([worse, better], "pn_1mhz_dbc")["code"] == 7
    with pytest.raises(MeasureError):
        model.worst([], "pn_1mhz_dbc")


# describing function

def test_fundamental_of_a_hard_limiter():
    # a sine through a hard limiter of level 1 is a square wave whose fundamental is 4 / pi
    freq = 5.5e9
    time = np.arange(0, 6e-9 + 1e-13, 0.5e-12)
    square = np.sign(np.sin(2 * np.pi * freq * time))
    assert abs(model.fundamental(time, square, freq, 6e-9, 2e-9)) == pytest.approx(4 / np.pi, rel=2e-3)


def test_drive_admittance_of_a_known_capacitor_and_resistor():
    # the source's branch current runs through it from + to -, the negative of what the load takes
    freq, capacitance, conductance = 5.5e9, 1e-12, 2e-3
    time = np.arange(0, 6e-9 + 1e-13, 0.5e-12)
    voltage = 0.8 * np.sin(2 * np.pi * freq * time)
    load = conductance * voltage + capacitance * 0.8 * 2 * np.pi * freq * np.cos(2 * np.pi * freq * time)
    y = model.drive_admittance(time, voltage, -load, freq, 6e-9, 2e-9)
    assert y.real == pytest.approx(conductance, rel=1e-3)
    assert y.imag / (2 * np.pi * freq) == pytest.approx(capacitance, rel=1e-3)


def test_short_drive_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        model.fundamental(time, np.sin(2 * np.pi * 5e9 * time), 5e9, 6e-9, 2e-9)


def test_pair_correction_is_zero_at_zero_amplitude_and_quadratic_between():
    amplitude = np.array([0.4, 0.6, 0.8, 1.0, 1.2])
    correction = np.array([2e-3 * amplitude**2 + 1e-4j * amplitude**2] * 2)
    pair = model.Pair((5.2e9, 5.9e9), amplitude, correction)
    assert pair.admittance(np.array([5.5e9]), 0.0)[0] == pytest.approx(0)
    assert pair.admittance(np.array([5.5e9]), 0.7)[0] == pytest.approx(2e-3 * 0.49 + 1e-4j * 0.49)
    with pytest.raises(MeasureError):
        pair.admittance(np.array([5.5e9]), 1.5)


# C-V fit and the tank

def test_cv_fit_recovers_known_parameters():
    # 700 fF plus 10 fF/V, with 30 fF steps at the second and fifth knees: a wrong sign or
    # volts taken as mV fails
    known = np.array([700e-15, 10e-15, 0, 30e-15, 0, 0, 30e-15, 0, 0])
    capacitance = model.cv_basis(TUNES) @ known
    fitted = model.fit_cv(TUNES, capacitance)
    assert fitted == pytest.approx(known, abs=1e-19)
    assert (model.cv_basis(1.0) @ fitted)[0] == pytest.approx((model.cv_basis(1.0) @ known)[0], rel=1e-9)
    with pytest.raises(MeasureError):
        model.fit_cv(TUNES * 1e3, capacitance)
    assert model.fit_cv(TUNES, -capacitance)[3] == pytest.approx(-30e-15, rel=1e-6)


def test_cv_fit_refuses_a_step_that_it_cannot_follow():
    with pytest.raises(MeasureError):
        model.fit_cv(TUNES, np.where(TUNES > 0.55, 900e-15, 800e-15) + np.where(TUNES > 1.0, -150e-15, 0))


def test_extra_tank_capacitance_moves_the_frequency_by_its_known_amount():
    # f = 1 / (2 pi sqrt(L C)): 20 fF more on 1 pF moves it by 1 - 1 / sqrt(1.02)
    inductance = 0.855e-9
    coil = model.coil_admittance(FREQ, inductance, 0.0)
    for extra in (0.0, 20e-15):
        table = np.array([lc_tank(1e-12 + extra - 10e-15 * tune) for tune in TUNES])
        tank = model.Tank(FREQ, TUNES, {0: table})
        y = coil + tank.admittance(0, 0.3)

        amplitudes = np.linspace(0.05, 1.2, 116)
        f0, a0 = model.oscillation(FREQ, np.array([y - 6e-3 + 4e-3 * a for a in amplitudes]), amplitudes)
        expected = 1 / (2 * np.pi * np.sqrt(inductance * (1e-12 + extra - 3e-15)))
        assert f0 == pytest.approx(expected, rel=2e-4)
        assert a0 == pytest.approx(0.75, abs=1e-6)


def test_no_start_up_gives_no_oscillation():
    y = model.coil_admittance(FREQ, 0.855e-9, 0.0) + lc_tank(1e-12)
    amplitudes = np.linspace(0.05, 1.2, 24)
    assert model.oscillation(FREQ, np.array([y + a * 1e-3 for a in amplitudes]), amplitudes) is None


def test_coil_from_its_netlist():
    inductance, resistance = model.coil_from_netlist((ROOT / "spice" / "cabo_coil.sp").read_text())
    assert inductance == pytest.approx(0.855e-9, rel=1e-9)
    assert resistance == pytest.approx(2 * 1.4773, rel=1e-9)


def test_coil_without_coupling_fails():
    with pytest.raises(MeasureError):
        model.coil_from_netlist("lhalf_p a b 1n\nlhalf_n c d 1n\nrloss_p b e 1\nrloss_n e c 1\n")


def test_blend_steps_in_supply_and_temperature():
    tables = {(1.2, 27): np.array([1.0]), (1.08, 27): np.array([0.88]), (1.32, 27): np.array([1.2]), (1.2, 85): np.array([2.16])}
    assert model.blend(tables, 1.2, 27, 1.2, 27)[0] == pytest.approx(1.0)
    assert model.blend(tables, 1.2, 27, 1.14, 27)[0] == pytest.approx(0.94)
    assert model.blend(tables, 1.2, 27, 1.26, 27)[0] == pytest.approx(1.1)
    assert model.blend(tables, 1.2, 27, 1.2, -40)[0] == pytest.approx(1.0 - 67 * 0.02)
    with pytest.raises(MeasureError):
        model.blend(tables, 1.2, 27, 1.4, 27)


def test_sensitivity_of_a_known_capacitance_step():
    # dB/df = 2 x 2 pi C for an LC at resonance; a step dC gives df = -f0 dC / (2 C)
    f0, capacitance, step = 5.5e9, 1e-12, 1e-15
    d_f = 2j * 2 * np.pi * capacitance
    d_a = 4e-3 + 0j
    shift = model.sensitivity(d_f, d_a, 2j * np.pi * f0 * step)
    assert shift == pytest.approx(-f0 * step / (2 * capacitance), rel=1e-9)


# the bench's tables

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        modelbench._sweep(tmp_path / "tank_0_0.txt")
    (tmp_path / "op.txt").write_text("v(n_op1) = oops\n")
    with pytest.raises(MeasureError):
        modelbench._printed(tmp_path / "op.txt")
    with pytest.raises(MeasureError):
        read(CASES / "garbled_loop.txt", {"frequency": float, "z": complex})


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError):
        modelbench.header_at(".param vdd=1.2\n", 1.08, 27)
    assert ".temp 85" in modelbench.header_at(".temp 27\n.param vdd=1.2\n", 1.08, 85)
    assert ".param vdd=1.08" in modelbench.header_at(".temp 27\n.param vdd=1.2\n", 1.08, 85)


def test_conditions_reach_both_supply_ends_and_the_far_temperature():
    assert modelbench.conditions(1.2, 27) == [(1.2, 27), (1.08, 27), (1.32, 27), (1.2, -40)]
    assert modelbench.conditions(1.08, -40) == [(1.08, -40), (1.32, -40), (1.08, 85)]
    assert modelbench.conditions(1.32, 85) == [(1.32, 85), (1.08, 85), (1.32, -40)]


# the correlated sum in ngspice

def _noise_of_sum(tmp_path):
    (tmp_path / "fm_sum.sp").write_text((CASES / "fm_sum.sp").read_text())
    # no ngspice is a failure, not a skip
    run = subprocess.run(["ngspice", "-b", "fm_sum.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {out: read(tmp_path / f"noise_{out}.txt", {"frequency": float, "onoise_spectrum": float})["onoise_spectrum"]
            for out in ("one", "same", "opposed", "single", "apart")}


def test_summed_nodes_add_in_amplitude_when_correlated_and_in_power_when_not(tmp_path):
    density = _noise_of_sum(tmp_path)
    # 4 k T R at 300 K and 1 kohm
    assert density["one"] == pytest.approx(np.sqrt(4 * model.BOLTZMANN * 300 * 1e3), rel=1e-3)
    # one source at two nodes: 6.02 dB; two sources: 3.01 dB; a factor of 2 in power fails either
    assert model.dbc(density["same"] ** 2 / density["one"] ** 2) == pytest.approx(20 * np.log10(2), abs=0.05)
    assert model.dbc(density["apart"] ** 2 / density["single"] ** 2) == pytest.approx(10 * np.log10(2), abs=0.05)
    # and the sign of K is kept
    assert np.all(density["opposed"] < 1e-3 * density["one"])


# bias settling

def _settle_record(path, tau):
    """A made-up settle.sp record: the gate node falls with `tau` from 50 mV above its end, the rest flat."""
    time = np.arange(0, modelbench.SETTLE_END + 1e-12, 1e-6)
    columns = {f"v(n_{node})": np.full_like(time, 0.4) for node in modelbench.SUM_NODES}
    columns["v(n_tune)"] = 0.6 + 0.05 * np.exp(-time / tau)
    columns["v(n_vref)"] = 0.5 - 0.01 * np.exp(-time / tau)
    lines = [" ".join(["time", *columns])] + [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settling_of_a_known_exponential(tmp_path):
    # 50 mV at 8 GHz/V less 10 mV at -10 GHz/V: 500 MHz at the start, within 10 MHz at tau ln 50
    gains = {node: 0.0 for node in modelbench.SUM_NODES}
    gains["tune"], gains["vref"] = 8e9, -10e9
    time, error = modelbench.frequency_error(_settle_record(tmp_path / "settle.txt", 50e-6), gains)
    assert error[0] == pytest.approx(500e6, rel=1e-6)
    settled = modelbench.settling_time(time, error, 10e6, modelbench.SETTLE_END)
    assert settled == pytest.approx(50e-6 * np.log(50), rel=2e-3)


def test_a_record_that_never_settles_fails(tmp_path):
    gains = {node: 0.0 for node in modelbench.SUM_NODES}
    gains["tune"] = 8e9
    time, error = modelbench.frequency_error(_settle_record(tmp_path / "settle.txt", 2e-3), gains)
    with pytest.raises(MeasureError):
        modelbench.settling_time(time, error, 10e6, modelbench.SETTLE_END)
    # nor does a record shorter than the run
    time, error = modelbench.frequency_error(_settle_record(tmp_path / "settle.txt", 50e-6), gains)
    with pytest.raises(MeasureError):
        modelbench.settling_time(time[:500], error[:500], 10e6, modelbench.SETTLE_END)


def test_summed_frequency_noise_comes_back_in_hz(tmp_path):
    # fmsum.sp takes K in MHz/V and its output is in MHz: 1e-3 MHz/rtHz is 1 kHz/rtHz, which
    # at 1 MHz gives (1e3)^2 / (2 x (1e6)^2) = 5e-7 (-63.01 dBc/Hz)
    class Runner:
        def run(self, name, deck, params, vdd, temp):
            assert deck == "fmsum.sp" and params["k_tune"] == pytest.approx(-600) and params["k_ct"] == pytest.approx(50)
            where = tmp_path / name
            where.mkdir()
            rows = [f"{f:.10e} 1e-3" for f in np.logspace(4, 7, 31)]
            (where / "noise_fm.txt").write_text("frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
            return where

    gains = {node: 100e6 for node in modelbench.SUM_NODES}
    gains["tune"], gains["ct"] = -600e6, 50e6
    fm = modelbench.fm_sum(Runner(), "pn_fmsum", 7, 0.79, gains, 1.2, 27)
    assert model.dbc(fm[list(modelbench.OFFSETS).index(1e6)]) == pytest.approx(-63.0103, abs=1e-3)


def test_table_shows_the_summed_noise_beside_its_terms_and_the_settling():
    # the tt bench's record, its worst point alone
    text = modelbench.table(CASES / "model_tt_worst.json")
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert rows["FM, nodes with their phase"].split("|")[5:8] == [" -78.0 ", " -106.5 ", " -130.1 "]
    assert rows["total"].split("|")[6].strip() == "-106.1"
    assert rows["total, nodes as independent"].split("|")[6].strip() == "-107.4"
    # VREF's own entry in the sum is the bank's part of its sensitivity alone
    assert rows["vref"].split("|")[4].strip() == "38.2"
    assert "within 10 MHz after 45.0 us" in text
