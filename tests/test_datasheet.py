"""Tests of the datasheet's readers and figures on inputs with a known answer."""
import json
from pathlib import Path

import numpy as np
import pytest

from cabo import datasheet
from cabo.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
STOP = 30e-9


# sign-off table

def test_table_rows_and_a_row_not_measured():
    rows = datasheet.parse_table(CASES / "table_small.md")
    assert [row["Status"] for row in rows] == ["met on the schematic", "met on the schematic (stretch)", "not measured"]
    assert rows[0]["worst"] == pytest.approx(5.1772)
    assert rows[2]["worst"] is None and rows[2]["least"] is None and rows[2]["Where"] == ""


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.parse_table(tmp_path / "table.md")


def test_garbled_row_fails_at_its_line():
    with pytest.raises(DatasheetError, match=r"garbled_table.md:4, Worst: '1.2454 V' is not a number"):
        datasheet.parse_table(CASES / "garbled_table.md")


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table_small.md").read_text() + "| Lost row | at most 1 | 0.5 |\n")
    with pytest.raises(DatasheetError, match="3 cells, not 8"):
        datasheet.parse_table(path)


def test_typical_is_the_worst_tt_case():
    entries = [("tt band=0", -10.68), ("tt band=3", -9.81), ("ss_cold band=0", -11.15)]
    assert datasheet.typical(entries, (-15, None)) == "-10.68"
    assert datasheet.typical([("tt", 5.33), ("tt sample 1", 5.90)], (5.09, 5.91)) == "5.9"
    assert datasheet.typical([("ss_cold temp=85", 6.6)], (6, None)) == "-"


# output harmonics and figure of merit

def test_second_harmonic_of_a_two_tone():
    time = np.arange(0, STOP + STEP / 2, STEP)
    freq = 5.5e9
    value = 0.3 * np.sin(2 * np.pi * freq * time) + 0.3 * 10 ** (-9 / 20) * np.sin(4 * np.pi * freq * time + 0.4) + 0.02
    level, second, third = datasheet.output_levels(time, value, freq)
    assert level == pytest.approx(10 * np.log10(0.3**2 / 100 / 1e-3), abs=0.05)
    assert second == pytest.approx(-9.0, abs=0.1)
    assert third < -60


def test_fom_worked_by_hand():
    # -110 dBc/Hz at 10 GHz with 10 mW: -110 - 80 + 10
    assert datasheet.fom(-110, 10e9, 10) == pytest.approx(-180)
    # -109 dBc/Hz at 5.85 GHz with 23.4 mW: -109 - 75.343 + 13.692
    assert datasheet.fom(-109, 5.85e9, 23.4) == pytest.approx(-170.651, abs=1e-3)


# model bench

def test_model_noise_terms_sum_the_small_ones():
    model = datasheet.load_model(CASES / "model_tt.json")
    point = model["phase_noise"]["points"][model["phase_noise"]["worst"]]
    rows = datasheet.noise_terms(point)
    names = [name for name, _ in rows]
    assert names[0] == "Leeson" and names[-2:] == ["FM, correlated sum", "total"]
    shown = datasheet.largest_terms(point)
    assert names[1:1 + len(shown)] == shown
    at_1mhz = [values[1] for name, values in rows if name in shown[:datasheet.TERMS_SHOWN]]
    assert at_1mhz == sorted(at_1mhz, reverse=True)
    small = [name for name in point["terms_dbc"] if name != "leeson" and name not in shown]
    other = rows[1 + len(shown)]
    assert other[0] == f"other FM terms ({', '.join(small)}), as power"
    summed = 10 * np.log10(sum(10 ** (point["terms_dbc"][name][20] / 10) for name in small))
    assert other[1][1] == pytest.approx(summed, abs=1e-6)
    assert datasheet.model_point(model, 3, 0.6)["freq_ghz"] == pytest.approx(5.33349, abs=1e-5)


def test_largest_terms_take_the_largest_at_either_offset():
    grid = [1e5, 1e6]
    point = {"offsets_hz": grid, "terms_dbc": {"leeson": [0, 0], "a": [-90, -130], "b": [-120, -110], "c": [-130, -140]}}
    assert datasheet.largest_terms(point, count=1) == ["b", "a"]
    point["terms_dbc"] = {"leeson": [0, 0], "b": [-120, -110], "a": [-90, -130], "c": [-130, -140]}
    assert datasheet.largest_terms(point, count=1) == ["b", "a"]


def test_beta_line_and_where_the_estimate_stops_holding():
    # 4 ln 2 / pi^2 / 100 kHz = 2.81e-6, -55.5 dBc/Hz
    assert 10 * np.log10(datasheet.beta_line(1e5)) == pytest.approx(-55.51, abs=0.01)
    offsets = np.array([1e4, 1e5, 1e6])
    assert datasheet.validity_offset(offsets, [-40, -50, -110]) == 1e5
    assert datasheet.validity_offset(offsets, [-60, -80, -110]) is None


def test_template_and_figures_must_match():
    assert datasheet.fill("a {x} b", {"x": 1}) == "a 1 b"
    with pytest.raises(DatasheetError, match="differ"):
        datasheet.fill("a {x} {y}", {"x": 1})
    with pytest.raises(DatasheetError, match="differ"):
        datasheet.fill("a {x}", {"x": 1, "z": 2})


def test_model_without_a_key_fails(tmp_path):
    model = json.loads((CASES / "model_tt.json").read_text())
    del model["curves"]["5"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match="curves: no 5"):
        datasheet.load_model(path)
