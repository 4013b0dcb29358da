"""Tests of the wiring estimate on bars with a known answer."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("wiring", ROOT / "layout" / "wiring.py")
wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring)


def test_strap_pair_of_the_first_drawing():
    # 422 um TopMetal2 straps, 15 um wide, 31.4 um apart: 0.37 nH self, 0.20 nH mutual
    assert wiring.self_nh(422, 15, 3) == pytest.approx(0.368, abs=0.002)
    assert wiring.mutual_nh(422, 31.4) == pytest.approx(0.200, abs=0.002)
    assert wiring.pair_nh(422, 15, 3, 31.4) == pytest.approx(0.336, abs=0.004)


def test_closer_pair_has_less_inductance():
    assert wiring.pair_nh(100, 4, 3, 9) < wiring.pair_nh(100, 4, 3, 30)
    assert wiring.coupling(100, 4, 3, 9) > wiring.coupling(100, 4, 3, 30)


def test_inductance_grows_faster_than_length():
    assert wiring.self_nh(200, 5, 3) > 2 * wiring.self_nh(100, 5, 3)


def test_sheet_and_cut_resistance():
    assert wiring.bar_ohm("TopMetal2", 110, 10) == pytest.approx(0.121)
    assert wiring.bar_ohm("Metal3", 30, 1) == pytest.approx(2.64)
    assert wiring.cuts_ohm("Via2", 90) == pytest.approx(0.1)


def test_impossible_geometry_fails():
    with pytest.raises(ValueError):
        wiring.self_nh(100, 0, 3)
    with pytest.raises(ValueError):
        wiring.mutual_nh(100, 0)
    with pytest.raises(ValueError):
        wiring.cuts_ohm("Via1", 0)
    with pytest.raises(KeyError):
        wiring.bar_ohm("Metal9", 10, 1)


def test_insert_puts_the_estimate_in_front_of_the_matched_devices():
    cells = (ROOT / "tests" / "cases" / "wiring_cells.spice").read_text()
    estimates = [("bankp", ("cap_cmim", ["TP", "xbank_.*"]), "TP", 0.1, 0.02),
                 ("emp", ("rppd", ["xpair_eqp", "EMP", "VSS"]), "EMP", 0.04, 0.0)]
    lines = wiring.insert(cells, estimates).split("\n")
    assert "X1 TP_bankp xbank_na0 cap_cmim l=10.2u w=10.2u" in lines
    # the bank's other side, C1 and the wiring capacitance stay on TP
    assert "X2 TN xbank_nb0 cap_cmim l=10.2u w=10.2u" in lines
    assert "X3 TP EMP cap_cmim l=30u w=30u" in lines
    assert "C1 TP VSS 2f" in lines
    assert "rwire_bankp TP_bankp_r TP_bankp 0.1" in lines
    assert "lwire_bankp TP TP_bankp_r 2e-11" in lines
    assert lines.count("X5 xpair_eqp EMP_emp VSS rppd l=0.5u w=12.5u") == 1
    assert "rwire_emp EMP EMP_emp 0.04" in lines
    # the buffer outside the core is left alone, and the core still ends
    assert "R1 INP INN 1k" in lines
    assert lines.index("rwire_emp EMP EMP_emp 0.04") < lines.index(".ends cabo_core")


def test_insert_that_matches_nothing_fails():
    cells = (ROOT / "tests" / "cases" / "wiring_cells.spice").read_text()
    with pytest.raises(ValueError):
        wiring.insert(cells, [("c2p", ("cap_cmim", ["EMN", "VSS"]), "VSS", 0.07, 0.02)])
    with pytest.raises(ValueError):
        wiring.insert("* no core here\n", [])


def test_figures_of_a_post_step():
    assert wiring.figures("freq_ghz = 5.3\npower_mw = 23.1\n") == {"freq_ghz": 5.3, "power_mw": 23.1}


def test_second_tone_of_a_two_tone_signal():
    time = np.arange(0, 30e-9, 5e-12)
    carrier = np.sin(2 * np.pi * 5.0e9 * time) + 0.3 * np.sin(2 * np.pi * 10.0e9 * time)
    assert wiring.strongest_tone_dbc(time, carrier) < -60
    second = carrier + 0.1 * np.sin(2 * np.pi * 6.75e9 * time)
    assert wiring.strongest_tone_dbc(time, second) == pytest.approx(-20, abs=1)
    with pytest.raises(ValueError):
        wiring.strongest_tone_dbc(time[:1000], carrier[:1000])
