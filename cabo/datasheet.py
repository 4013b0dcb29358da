"""CABO datasheet from a sign-off run: python3 -m cabo.datasheet [RUN] [--source TEXT].

Writes doc/datasheet.md and its plots beside it. The figures come from the run folder (the
sign-off table and values, the benches' logs and tables, the model bench's model.json) and
the drawn core; a missing file, section or unreadable line stops it with the place at fault.
"""
import argparse
import csv
import io
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import post, waveform  # noqa: E402
from .report import conditions, figures, parameter  # noqa: E402
from .table import MeasureError, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = "build/signoff/cabo"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
MODEL_SOURCE = "model (fitted to block runs of the extracted core)"
CIRCUIT_SOURCE = "extracted core, schematic buffer"
CODES = range(8)
TRAN_CODES = (0, 3, 7)
OFFSETS = (1e5, 1e6, 1e7)
FM_SHOWN = 5
FM_PLOTTED = -160.0
BAND_GHZ = (5.15, 5.85)
FIGSIZE = (6.4, 4.2)
DPI = 100
# the machine's Python carries the klayout module; the project's venv does not
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KLAYOUT_SIZE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = list(layout.top_cells())
if len(tops) != 1:
    sys.exit(f"{len(tops)} top cells")
box = tops[0].dbbox()
print(tops[0].name, box.width(), box.height())
"""


class DatasheetError(MeasureError):
    """A datasheet figure that the run folder cannot give."""


# sign-off table

def _number(text, where):
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None


def parse_limit(text, where="limit"):
    """(least, greatest) allowed from 'at least A, at most B'; None for a side with no limit."""
    least = greatest = None
    for part in filter(None, (part.strip() for part in text.split(","))):
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        if not match:
            raise DatasheetError(f"{where}: limit {text!r} is not 'at least A', 'at most B' or both")
        value = _number(match.group(2), where)
        if match.group(1) == "least":
            least = value
        else:
            greatest = value
    return least, greatest


def parse_table(path):
    """Rows of sign-off's spec/table.md, each a dict of its columns (text) with the numbers
    under 'worst', 'least' and 'greatest' (None when empty) and the limit as 'limits'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; is this a sign-off run folder?")
    rows, header = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        line = line.strip()
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{where}: not a table line: {line[:60]!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if header is None:
            if tuple(cells) != COLUMNS:
                raise DatasheetError(f"{where}: header {cells} is not {list(COLUMNS)}")
            header = number
            continue
        if number == header + 1 and all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        if len(cells) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(cells)} cells, not {len(COLUMNS)}: {line[:60]!r}")
        row = dict(zip(COLUMNS, cells))
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{where}: a row needs its text and a status")
        for name in ("Worst", "Least", "Greatest"):
            row[name.lower()] = _number(row[name], f"{where}, {name}")
        if row["worst"] is None and (row["least"] is not None or row["greatest"] is not None):
            raise DatasheetError(f"{where}: a range but no worst value")
        row["limits"] = parse_limit(row["Limit"], where)
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    """Every case's value of each sign-off row: {row name: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,...")
    found = {}
    for number, cells in enumerate(lines[1:], 2):
        if not cells:
            continue
        if len(cells) != len(lines[0]):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, not {len(lines[0])}")
        found.setdefault(cells[0], []).append((cells[1], _number(cells[2], f"{path}:{number}")))
    return found


def _toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_spec(config):
    """[[spec]] entries of a sign-off configuration and the file it includes, by their about text."""
    data = _toml(config)
    entries = data.get("spec", [])
    if "include" in data:
        entries = _toml(ROOT / data["include"]).get("spec", []) + entries
    found = {}
    for entry in entries:
        if not all(key in entry for key in ("name", "figure", "about")):
            raise DatasheetError(f"{config}: a [[spec]] entry without name, figure or about: {entry}")
        if entry["about"] in found:
            raise DatasheetError(f"{config}: two [[spec]] entries about {entry['about']!r}")
        found[entry["about"]] = entry
    return found


def typical(entries, limits):
    """The row's value at tt as text: the worst of tt's cases in the row's sense, '-' for none."""
    values = [value for where, value in entries if where == "tt" or where.startswith("tt ")]
    if not values:
        return "-"
    least, greatest = limits
    if least is not None and greatest is not None:
        value = min(values, key=lambda value: min(value - least, greatest - value))
    elif least is not None:
        value = min(values)
    elif greatest is not None:
        value = max(values)
    elif len(values) == 1:
        value = values[0]
    else:
        return f"{min(values):.5g} to {max(values):.5g}"
    return f"{value:.5g}"


def characteristics(rows, spec, values):
    """Datasheet rows of the sign-off table, with the typical value and the figure's source."""
    found = []
    for row in rows:
        entry = spec.get(row["Row"])
        if entry is None:
            raise DatasheetError(f"table.md row {row['Row']!r} is no [[spec]] row of the configuration; "
                                 "the run and the configuration differ")
        bench = entry["figure"].split(".")[0]
        found.append({
            "text": row["Row"],
            "limit": row["Limit"] + (" (stretch)" if entry.get("stretch") else ""),
            "typical": typical(values.get(entry["name"], []), row["limits"]),
            "worst": "-" if row["worst"] is None else f"{row['Worst']} ({row['Where']})" if row["Where"] else row["Worst"],
            "range": "-" if row["least"] is None else row["Least"] if row["Least"] == row["Greatest"] else f"{row['Least']} to {row['Greatest']}",
            "unit": row["Unit"],
            "status": row["Status"],
            "source": MODEL_SOURCE if bench == "model" else CIRCUIT_SOURCE,
        })
    return found


# transient cases

def tran_cases(run):
    """Conditions and post figures of every tran case: {case: dict}."""
    folder = Path(run) / "spec" / "tran"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; the run has no tran bench")
    found = {}
    for case in sorted(path for path in folder.iterdir() if path.is_dir()):
        process, vdd, temp = conditions(case)
        logged = figures(case / "post.log")
        for name in ("power_mw", "freq_ghz"):
            if name not in logged:
                raise DatasheetError(f"{case / 'post.log'}: no {name}")
        found[case.name] = {"folder": case, "process": process, "vdd": vdd, "temp": temp,
                            "band": int(parameter(case, "band")), "vtune": parameter(case, "vtune"),
                            "power_mw": logged["power_mw"], "freq_ghz": logged["freq_ghz"]}
    for corner in CORNERS:
        if corner not in found:
            raise DatasheetError(f"{folder}: no case {corner}")
    return found


def supply_rows(cases):
    """(case, VDD, temp, code, power mW, current mA) text rows; mismatch samples as one row."""
    rows, samples = [], {}
    for name, case in cases.items():
        match = re.fullmatch(r"(.+)_sample_\d+", name)
        if match:
            samples.setdefault(match.group(1), []).append(case)
            continue
        rows.append((name, f"{case['vdd']:g}", f"{case['temp']:g}", str(case["band"]),
                     f"{case['power_mw']:.2f}", f"{case['power_mw'] / case['vdd']:.2f}"))
    for name, group in samples.items():
        powers = [case["power_mw"] for case in group]
        currents = [case["power_mw"] / case["vdd"] for case in group]
        first = group[0]
        rows.append((f"{name}, {len(group)} mismatch samples", f"{first['vdd']:g}", f"{first['temp']:g}", str(first["band"]),
                     f"{min(powers):.2f} to {max(powers):.2f}", f"{min(currents):.2f} to {max(currents):.2f}"))
    return rows


def dbc(amplitude, carrier):
    return 20 * np.log10(amplitude / carrier)


def output_levels(time, value, freq, load=50.0):
    """Fundamental in dBm into `load`, and the second and third harmonics in dBc."""
    first, second, third = (waveform.fundamental(time, value, post.STOP, post.WINDOW, order * freq) for order in (1, 2, 3))
    return waveform.dbm(first, load), dbc(second, first), dbc(third, first)


def harmonics(folder):
    """Frequency in GHz and {output: (dBm, H2 dBc, H3 dBc)} of one case's settled transient."""
    table = read(Path(folder) / "settled.txt", {"time": float, "v(outp)": float, "v(outn)": float})
    time, outp, outn = table["time"], table["v(outp)"], table["v(outn)"]
    freq = waveform.frequency(time, outp - outn, post.STOP, post.WINDOW)
    return freq / 1e9, {
        "OUTP, 50 ohm": output_levels(time, outp, freq),
        "OUTN, 50 ohm": output_levels(time, outn, freq),
        "OUTP - OUTN, 100 ohm differential": output_levels(time, outp - outn, freq, load=100.0),
    }


# drawn core

def layout_size(gds):
    """Width and height in um of a GDS file's one top cell, read by klayout in the machine's Python."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file")
    try:
        done = subprocess.run([KLAYOUT_PYTHON, "-c", KLAYOUT_SIZE, str(gds)], capture_output=True, text=True, timeout=300)
    except OSError as error:
        raise DatasheetError(f"{KLAYOUT_PYTHON}: {error}; set PYTHON_EXE to a Python with klayout") from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 3:
        raise DatasheetError(f"{gds}: klayout gave no size: {(done.stderr or done.stdout).strip()[-200:]}")
    return float(words[1]), float(words[2])


# model bench

def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{where}: no {key}")
    return mapping[key]


def _series(mapping, key, length, where):
    value = _need(mapping, key, where)
    if not isinstance(value, list) or len(value) != length or not all(isinstance(item, (int, float)) for item in value):
        raise DatasheetError(f"{where}: {key} is not a list of {length} numbers")
    return np.array(value, dtype=float)


def load_model(path):
    """model.json of one corner, checked for every key the datasheet reads."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the model bench writes it")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    for key in ("corner", "vdd", "temp", "overlap_mhz", "f_low_ghz", "f_high_ghz"):
        _need(model, key, path)
    vdd = model["vdd"]
    tune = _series(model, "tune_v", len(_need(model, "tune_v", path)), path)
    if len(tune) < 3 or abs(tune[0]) > 1e-6 or abs(tune[-1] - vdd) > 1e-3 * vdd or np.any(np.diff(tune) <= 0):
        raise DatasheetError(f"{path}: tune_v does not rise from 0 to vdd")
    for code in CODES:
        curve = _need(_need(model, "curves", path), str(code), f"{path}: curves")
        for key in ("freq_ghz", "amp_v"):
            _series(curve, key, len(tune), f"{path}: curves {code}")
        _need(_need(model, "kvco_mhz_per_v", path), str(code), f"{path}: kvco_mhz_per_v")
        for vtune in (0, vdd / 2, vdd):
            model_point(model, code, vtune, path)
    for key in ("code", "vtune", "freq_ghz", "amp_v", "model_freq_ghz", "model_amp_v", "f_agree_pct", "amp_agree_pct"):
        _need(_need(model, "tran", path), key, f"{path}: tran")
    noise = _need(model, "phase_noise", path)
    for key in ("f0_ghz", "pn_1mhz_dbc"):
        _need(noise, key, f"{path}: phase_noise")
    points = _need(noise, "points", f"{path}: phase_noise")
    worst = _need(noise, "worst", f"{path}: phase_noise")
    if not isinstance(worst, int) or not 0 <= worst < len(points):
        raise DatasheetError(f"{path}: phase_noise worst {worst!r} is no index of its {len(points)} points")
    for index, point in enumerate(points):
        where = f"{path}: phase_noise point {index}"
        for key in ("code", "vtune", "q", "noise_factor", "p_mw", "fc_hz", "amp_v", "pn_1mhz_dbc"):
            _need(point, key, where)
        offsets = _series(point, "offsets_hz", len(_need(point, "offsets_hz", where)), where)
        if np.any(np.diff(offsets) <= 0) or offsets[0] > 1e4 * 1.001 or offsets[-1] < 1e7 * 0.999:
            raise DatasheetError(f"{where}: offsets_hz do not rise from 10 kHz to 10 MHz")
        _series(point, "total_dbc", len(offsets), where)
        terms = _need(point, "terms_dbc", where)
        _need(terms, "leeson", f"{where}: terms_dbc")
        for name in terms:
            _series(terms, name, len(offsets), f"{where}: terms_dbc")
    return model


def model_point(model, code, vtune, where="model"):
    """The model table's row of one code at one tune voltage."""
    for row in _need(model, "table", where):
        if row.get("code") == code and abs(row.get("vtune", float("nan")) - vtune) < 1e-3:
            for key in ("freq_ghz", "amp_v"):
                _need(row, key, f"{where}: table row of code {code} at {vtune:g} V")
            return row
    raise DatasheetError(f"{where}: table has no row of code {code} at {vtune:.4g} V")


def load_models(run):
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; the run has no model bench")
    return {corner: load_model(folder / corner / "model.json") for corner in CORNERS}


def _at(offsets, curve, offset):
    return float(np.interp(np.log10(offset), np.log10(offsets), curve))


def noise_terms(point, shown=FM_SHOWN):
    """(term, [dBc/Hz at each of OFFSETS]) of Leeson, the `shown` largest FM terms at 1 MHz,
    the other FM terms summed as power, and the total."""
    offsets = np.array(point["offsets_hz"], dtype=float)
    terms = {name: np.array(curve, dtype=float) for name, curve in point["terms_dbc"].items()}
    fm = sorted((name for name in terms if name != "leeson"), key=lambda name: _at(offsets, terms[name], 1e6), reverse=True)
    rows = [("Leeson", terms["leeson"])] + [(name, terms[name]) for name in fm[:shown]]
    if fm[shown:]:
        summed = 10 * np.log10(sum(10 ** (terms[name] / 10) for name in fm[shown:]))
        rows.append((f"other FM ({', '.join(fm[shown:])})", summed))
    rows.append(("total", np.array(point["total_dbc"], dtype=float)))
    return [(name, [_at(offsets, curve, offset) for offset in OFFSETS]) for name, curve in rows]


def fom(pn_dbc, f0_hz, power_mw):
    """Oscillator figure of merit at 1 MHz offset, dBc/Hz: L - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW)."""
    return pn_dbc - 20 * np.log10(f0_hz / 1e6) + 10 * np.log10(power_mw)


# plots

def _figure(title, label):
    figure, axes = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    axes.set_title(f"{title}\n{label}", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    return figure, axes


def _save(figure, path, colours=256):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    # a palette keeps each plot to half its full-colour size or less
    buffer.seek(0)
    Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=colours).save(path, optimize=True)


def tran_points(cases, corner):
    """(code, VTUNE, GHz) of the corner's transients of codes 0, 3 and 7."""
    found = []
    for code in TRAN_CODES:
        names = [f"{corner}_band_{code}"] + ([corner] if code == 3 else [])
        name = next((name for name in names if name in cases), None)
        if name is None:
            raise DatasheetError(f"spec/tran: no case {' or '.join(names)}")
        if cases[name]["band"] != code:
            raise DatasheetError(f"spec/tran/{name}: band {cases[name]['band']}, not {code}")
        found.append((code, cases[name]["vtune"], cases[name]["freq_ghz"]))
    return found


def plot_tuning(models, cases, path, label):
    figure, axes = _figure("Tuning of codes 0 to 7: model lines, extracted-core transients", label)
    axes.axhspan(*BAND_GHZ, color="0.88")
    for corner, model in models.items():
        tune = np.array(model["tune_v"])
        for code in CODES:
            axes.plot(tune, model["curves"][str(code)]["freq_ghz"], color=COLOURS[corner], linewidth=1)
        points = tran_points(cases, corner)
        axes.plot([vtune for _, vtune, _ in points], [freq for _, _, freq in points], "o", color=COLOURS[corner],
                  markeredgecolor="black")
        axes.plot(model["tran"]["vtune"], model["tran"]["freq_ghz"], "s", color="none", markeredgecolor="black", markersize=9)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in models]
    handles += [Line2D([], [], color="0.4", label="model"),
                Line2D([], [], linestyle="none", marker="o", color="0.4", markeredgecolor="black", label="transient, codes 0, 3, 7"),
                Line2D([], [], linestyle="none", marker="s", color="none", markeredgecolor="black", label="model bench's transient"),
                Patch(color="0.88", label="5.15 to 5.85 GHz")]
    axes.legend(handles=handles, fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.13), frameon=False)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    _save(figure, path)


def plot_phase_noise(models, limit, stretch, path, label):
    figure, axes = _figure("Phase noise of the worst 5.85 GHz point, model", label)
    point = models["tt"]["phase_noise"]["points"][models["tt"]["phase_noise"]["worst"]]
    offsets = np.array(point["offsets_hz"])
    shown = (offsets >= 1e4 * 0.999) & (offsets <= 1e7 * 1.001)
    for name, curve in point["terms_dbc"].items():
        if name == "leeson" or _at(offsets, curve, 1e6) > FM_PLOTTED:
            axes.semilogx(offsets[shown], np.array(curve)[shown], linewidth=1, label=name)
    axes.semilogx(offsets[shown], np.array(point["total_dbc"])[shown], color="black", linewidth=2.5,
                  label=f"tt total, code {point['code']}")
    for corner in CORNERS[1:]:
        other = models[corner]["phase_noise"]["points"][models[corner]["phase_noise"]["worst"]]
        axes.semilogx(other["offsets_hz"], other["total_dbc"], "--", color=COLOURS[corner], linewidth=1.5,
                      label=f"{corner} total, code {other['code']}")
    axes.plot([1e6], [limit], "v", color="black", markersize=8)
    axes.annotate(f"limit {limit:g}", (1e6, limit), textcoords="offset points", xytext=(8, 4), fontsize=8)
    axes.plot([1e6], [stretch], "v", color="0.5", markersize=8)
    axes.annotate(f"stretch {stretch:g}", (1e6, stretch), textcoords="offset points", xytext=(8, -10), fontsize=8)
    axes.set_xlim(1e4, 1e7)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    _save(figure, path)


def plot_startup(folder, path, label):
    table = read(Path(folder) / "enable_edge.txt", {"time": float, "v(outp)": float, "v(outn)": float})
    figure, axes = _figure("Start-up at tt, code 3, extracted core", label)
    axes.plot(table["time"] * 1e9, table["v(outp)"] - table["v(outn)"], linewidth=0.6, color="tab:blue")
    axes.axvline(post.EDGE * 1e9, color="black", linestyle="--", linewidth=1)
    axes.annotate("ENABLE edge", (post.EDGE * 1e9, 1), xycoords=("data", "axes fraction"), textcoords="offset points",
                  xytext=(4, -12), fontsize=8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(outp) - v(outn) (V)")
    # one trace of 150 antialiased cycles: a short palette keeps the file small
    _save(figure, path, colours=32)


# the document

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _section(text, heading):
    """The lines under a README heading, up to the next heading."""
    lines = text.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"README.md: no section {heading!r}") from None
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[start + 1:end]


def readme_parts(path):
    """Block diagram (the first fenced block) and the pins table of the README."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    diagram = re.search(r"^```\n(.*?)^```$", text, re.S | re.M)
    if not diagram:
        raise DatasheetError(f"{path}: no block diagram (fenced block)")
    pins = [line for line in _section(text, "## Pins") if line.startswith("|")]
    if len(pins) < 3:
        raise DatasheetError(f"{path}: section Pins has no table")
    return diagram.group(1).rstrip("\n"), pins


def spec_limit(spec, name, side):
    for entry in spec.values():
        if entry["name"] == name:
            if side not in entry:
                raise DatasheetError(f"[[spec]] {name} has no {side}")
            return entry[side]
    raise DatasheetError(f"no [[spec]] row {name}")


def build(run, out, source, gds, config):
    run, out = Path(run), Path(out)
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no such file; run make signoff first")
    verdict = _need(json.loads(report.read_text()), "verdict", report)
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(report.stat().st_mtime))
    label = source or f"local sign-off run of {stamp}"
    run_label = f"{label}, {run}"

    spec = load_spec(config)
    rows = characteristics(parse_table(run / "spec" / "table.md"), spec, read_values(run / "spec" / "values.csv"))
    cases = tran_cases(run)
    levels = {corner: harmonics(cases[corner]["folder"]) for corner in CORNERS}
    models = load_models(run)
    if gds is None:
        # the run's own flat copy of the signed-off core, else the drawing in this tree
        gds = run / "cells" / "cabo_core" / "flat.gds"
        if not gds.is_file():
            gds = ROOT / "build" / "layout" / "cabo_core.gds"
    width, height = layout_size(gds)
    if not (out / "layout.png").is_file():
        raise DatasheetError(f"{out / 'layout.png'}: no such file; make layout draws it")
    diagram, pins = readme_parts(ROOT / "README.md")
    limit, stretch = spec_limit(spec, "phase_noise", "max"), spec_limit(spec, "phase_noise_stretch", "max")

    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(models, cases, out / "tuning.png", run_label)
    plot_phase_noise(models, limit, stretch, out / "phase_noise.png", run_label)
    plot_startup(cases["tt"]["folder"], out / "startup.png", run_label)

    md = [
        "# CABO datasheet",
        "",
        f"Generated by `make datasheet` (`python3 -m cabo.datasheet {run}`) from the sign-off run in `{run}`: "
        f"{label}. Sign-off's verdict on that run: {verdict}. Do not edit; run `make datasheet` again.",
        "",
        "## Description",
        "",
        "CABO is a 5 GHz LC voltage-controlled oscillator, hard IP in IHP SG13G2, whose one core tunes the three "
        "U-NII bands, 5.15 to 5.85 GHz, from 1.08 to 1.32 V and -40 to 85 C. A 3-bit switched-capacitor bank and an "
        "anti-series MOS varactor on VTUNE set the frequency of a differential Colpitts of npn13G2 with the tank at "
        "the bases, and a buffer drives 50 ohm on each side.",
        "",
        "## Block diagram",
        "",
        "```",
        diagram,
        "```",
        "",
        "## Pins",
        "",
        *pins,
        "",
        "## Operating conditions",
        "",
        *_table(("Condition", "Range"), [
            ("VDD", "1.08 to 1.32 V"),
            ("Temperature", "-40 to 85 C"),
            ("IREF", "50 uA into the pin"),
            ("VTUNE", "0 V to VDD"),
            ("Band code B2 B1 B0", "0 to 7"),
            ("Load", "50 ohm to ground on each of OUTP and OUTN, AC-coupled"),
        ]),
        "",
        "## Electrical characteristics",
        "",
        "One row per sign-off row. Worst is sign-off's worst over the row's cases, with its case; Typical is the "
        "row's value at tt (the worst of tt's cases where it has several); Range spans every case. Sign-off says "
        "\"on the schematic\" because the buffer has no layout; the core in every bench is the extracted layout.",
        "",
        *_table(("Parameter", "Limit", "Typical", "Worst", "Range", "Unit", "Status", "Source"),
                [(row["text"], row["limit"], row["typical"], row["worst"], row["range"], row["unit"], row["status"], row["source"])
                 for row in rows]),
        "",
        "## Supply current",
        "",
        "Mean supply power over the last 8 ns of each transient case (core and buffer, extracted core), and the "
        "supply current as that power over VDD. Cases run at VTUNE "
        f"{cases['tt']['vtune']:g} V.",
        "",
        *_table(("Case", "VDD (V)", "Temp (C)", "Code", "Power (mW)", "Current (mA)"), supply_rows(cases)),
        "",
        "## Output harmonics",
        "",
        "Fundamental, second and third harmonic of each output over the last 8 ns of the settled transient, code "
        f"{cases['tt']['band']}, extracted core and schematic buffer. The differential line is the power into "
        "100 ohm differential.",
        "",
        *_table(("Corner", "Frequency (GHz)", "Output", "Fundamental (dBm)", "H2 (dBc)", "H3 (dBc)"),
                [(corner, f"{levels[corner][0]:.4f}", output, f"{level:.1f}", f"{second:.1f}", f"{third:.1f}")
                 for corner in CORNERS for output, (level, second, third) in levels[corner][1].items()]),
        "",
        f"Each side carries a strong second harmonic, {-levels['tt'][1]['OUTP, 50 ohm'][1]:.1f} dB below the "
        "fundamental on OUTP at tt, which a user driving a single-ended load must filter; the differential output "
        f"cancels it ({levels['tt'][1]['OUTP - OUTN, 100 ohm differential'][1]:.1f} dBc at tt).",
        "",
        "## Start-up",
        "",
        "![Start-up](startup.png)",
        "",
        f"Start-up of the extracted core at tt, code 3, ENABLE rising at {post.EDGE * 1e9:g} ns "
        f"(`spec/tran/tt/enable_edge.txt` of {run_label}).",
        "",
        "## Layout",
        "",
        *_table(("Cell", "Width (um)", "Height (um)", "Area (mm2)"),
                [("cabo_core", f"{width:.1f}", f"{height:.1f}", f"{width * height / 1e6:.3f}")]),
        "",
        f"Bounding box of `{gds}`, the drawn core without the coil and the buffer.",
        "",
        "![cabo_core](layout.png)",
        "",
        "Picture of `build/layout/cabo_core.gds` drawn by `make layout`; `make datasheet` does not redraw it.",
        "",
        "## Model",
        "",
        f"Figures of the model bench (`spec/model/CORNER/model.json`): {models['tt'].get('source', MODEL_SOURCE)}. "
        "Amplitude is the differential peak amplitude at the tank, TP - TN.",
        "",
    ]
    for corner, model in models.items():
        vdd = model["vdd"]
        md += [f"### Tuning, {corner} ({vdd:g} V, {model['temp']:g} C)", ""]
        table = []
        for code in CODES:
            cells = [str(code)]
            for vtune in (0, vdd / 2, vdd):
                point = model_point(model, code, vtune)
                cells += [f"{point['freq_ghz']:.4f}", f"{point['amp_v']:.3f}"]
            table.append(cells + [f"{model['kvco_mhz_per_v'][str(code)]:.0f}"])
        md += _table(("Code", "f, 0 V (GHz)", "Amp, 0 V (V)", f"f, {vdd / 2:g} V (GHz)", f"Amp, {vdd / 2:g} V (V)",
                      f"f, {vdd:g} V (GHz)", f"Amp, {vdd:g} V (V)", "Kvco (MHz/V)"), table)
        md += ["", f"Range {model['f_low_ghz']:.4f} to {model['f_high_ghz']:.4f} GHz, least overlap of adjacent codes "
                   f"{model['overlap_mhz']:.1f} MHz.", ""]
    md += [
        "![Tuning](tuning.png)",
        "",
        f"Lines: the model at tt, ss_cold and ff_hot. Dots: the transients of the extracted core, codes 0, 3 and 7 "
        f"at VTUNE {cases['tt']['vtune']:g} V; squares: the model bench's own transient. From {run_label}.",
        "",
        "### Model against the transient",
        "",
        *_table(("Corner", "Code", "VTUNE (V)", "Transient f (GHz)", "Model f (GHz)", "f difference (%)",
                 "Transient amp (V)", "Model amp (V)", "Amp difference (%)"),
                [(corner, model["tran"]["code"], f"{model['tran']['vtune']:g}", f"{model['tran']['freq_ghz']:.4f}",
                  f"{model['tran']['model_freq_ghz']:.4f}", f"{model['tran']['f_agree_pct']:.2f}",
                  f"{model['tran']['amp_v']:.3f}", f"{model['tran']['model_amp_v']:.3f}", f"{model['tran']['amp_agree_pct']:.1f}")
                 for corner, model in models.items()]),
        "",
        "### Phase noise",
        "",
        f"The worst point at {models['tt']['phase_noise']['f0_ghz']:g} GHz of each corner, split into the Leeson "
        f"term and the FM terms, which the model names after the node whose noise moves the frequency; the "
        f"{FM_SHOWN} largest FM terms at 1 MHz are shown and the rest summed as power.",
        "",
    ]
    for corner, model in models.items():
        noise = model["phase_noise"]
        point = noise["points"][noise["worst"]]
        md += [
            f"{corner}: code {point['code']}, VTUNE {point['vtune']:.3f} V, loaded Q {point['q']:.2f}, noise factor "
            f"{point['noise_factor']:.2f}, tank power {point['p_mw']:.2f} mW, flicker corner {point['fc_hz'] / 1e3:.0f} kHz, "
            f"amplitude {point['amp_v']:.3f} V.",
            "",
            *_table(("Term (dBc/Hz)", "100 kHz", "1 MHz", "10 MHz"),
                    [(name, *(f"{value:.1f}" for value in values)) for name, values in noise_terms(point)]),
            "",
        ]
    md += [
        "![Phase noise](phase_noise.png)",
        "",
        f"Phase noise of the model's worst 5.85 GHz point at tt, its terms (Leeson and every FM term above "
        f"{FM_PLOTTED:g} dBc/Hz at 1 MHz), and the totals at ss_cold and ff_hot; the triangles mark the "
        f"specification's {limit:g} dBc/Hz and the stretch {stretch:g} dBc/Hz at 1 MHz. From {run_label}.",
        "",
        "## Figure of merit",
        "",
        "FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with L the model's worst at "
        f"{models['tt']['phase_noise']['f0_ghz']:g} GHz and P the supply power of the corner's code "
        f"{cases['tt']['band']} transient, buffer included.",
        "",
        *_table(("Corner", "f0 (GHz)", "L(1 MHz) (dBc/Hz)", "P (mW)", "FoM (dBc/Hz)"),
                [(corner, f"{model['phase_noise']['f0_ghz']:g}", f"{model['phase_noise']['pn_1mhz_dbc']:.1f}",
                  f"{cases[corner]['power_mw']:.2f}",
                  f"{fom(model['phase_noise']['pn_1mhz_dbc'], model['phase_noise']['f0_ghz'] * 1e9, cases[corner]['power_mw']):.1f}")
                 for corner, model in models.items()]),
        "",
    ]
    (out / "datasheet.md").write_text("\n".join(md))
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cabo.datasheet", description="CABO datasheet from a sign-off run")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help=f"sign-off run folder (default {DEFAULT_RUN})")
    parser.add_argument("--source", help="where the run comes from, e.g. 'CI run of commit abc1234, 8 cores, 600 s'")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the datasheet and its plots")
    parser.add_argument("--gds", help="layout to measure (default: the run's flat copy of the core)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "cabo.toml"), help="sign-off configuration of the run")
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.out, args.source, args.gds, args.config)
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
