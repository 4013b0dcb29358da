"""Tests of the finger merge that turns Magic's extraction into the simulated netlist."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def test_fingers_become_one_device(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main(str(ROOT / "tests" / "cases" / "fingers.spice"), str(out))
    devices = [line.split() for line in out.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 1
    words = devices[0]
    params = dict(w.split("=") for w in words[6:])
    assert words[1:5] == ["A", "G", "B", "VSS"]
    assert float(params["w"]) == pytest.approx(25.5e-6)
    assert params["ng"] == "3"
    # the turned finger's source area is the group's drain area
    assert float(params["ad"]) == pytest.approx(9e-12)
    assert float(params["as"]) == pytest.approx(11e-12)
    assert float(params["pd"]) == pytest.approx(12e-6)
    assert float(params["ps"]) == pytest.approx(14e-6)
    assert "C0 A VSS 1.5f" in out.read_text()


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos ad=1q w=1u l=1u\n"])


def test_no_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(empty), str(tmp_path / "out.spice"))


def test_small_couplings_go_to_ground():
    lines = [".subckt t A B VSS\n", "C1 A B 0.5f\n", "C2 A VSS 0.3f\n", "C3 A B 2f\n", ".ends t\n"]
    out, _ = merge_fingers.merge(lines)
    text = "".join(out)
    assert "C3 A B 2f" in text
    grounded = {line.split()[1]: float(line.split()[3]) for line in out if line.startswith("Cgnd")}
    assert grounded["A"] == pytest.approx(0.8e-15)
    assert grounded["B"] == pytest.approx(0.5e-15)
    assert text.index("Cgnd") < text.index(".ends")
