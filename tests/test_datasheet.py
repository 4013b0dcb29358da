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

def test_table_rows_limits_and_a_row_not_measured():
    rows = datasheet.parse_table(CASES / "table_small.md")
    assert [row["Status"] for row in rows] == ["met on the schematic", "met on the schematic (stretch)", "not measured"]
    assert rows[0]["limits"] == (5.09, 5.91)
    assert rows[0]["worst"] == pytest.approx(5.1772)
    assert rows[1]["limits"] == (None, 10.0)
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


def test_unknown_limit_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_limit("below 5")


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
    assert names[0] == "Leeson" and names[-1] == "total"
    fm = [values[1] for _, values in rows[1:6]]
    assert fm == sorted(fm, reverse=True)
    small = [name for name in point["terms_dbc"] if name != "leeson" and name not in names]
    assert names[6] == f"other FM ({', '.join(small)})"
    summed = 10 * np.log10(sum(10 ** (point["terms_dbc"][name][20] / 10) for name in small))
    assert rows[6][1][1] == pytest.approx(summed, abs=1e-6)
    assert datasheet.model_point(model, 3, 0.6)["freq_ghz"] == pytest.approx(5.29724)


def test_model_without_a_key_fails(tmp_path):
    model = json.loads((CASES / "model_tt.json").read_text())
    del model["curves"]["5"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match="curves: no 5"):
        datasheet.load_model(path)
