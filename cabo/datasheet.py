"""CABO datasheet from a sign-off run: python3 -m cabo.datasheet [RUN] [--source TEXT].

Writes doc/datasheet.md and its plots beside it from the run folder (sign-off's table and
values, the tran cases, the model bench's model.json) and the drawn core. A missing file,
key or unreadable line stops it with the place at fault.
"""
import argparse
import csv
import io
import json
import os
import re
import subprocess
import sys
import textwrap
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
TERM_COLOURS = ("tab:orange", "tab:green", "tab:brown", "tab:olive")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
MODEL_SOURCE = "model (fitted to block runs of the extracted core)"
CIRCUIT_SOURCE = "extracted core, schematic buffer"
CODES = range(8)
TRAN_CODES = (0, 3, 7)
OFFSETS = (1e5, 1e6, 1e7)
TERMS_SHOWN = 4
BAND_GHZ = (5.15, 5.85)
FIGSIZE = (6.4, 4.4)
DPI = 100
TEMPLATE = ROOT / "cabo" / "templates" / "datasheet.md"
# what the recorded diffusion run found (doc/notes/phase-noise-estimate.md)
LEESON_VERDICT = ("A transient of the whole VCO at tt, code 7, with 300 pA/rtHz of seeded white current across the tank "
                  "(`make diffusion`, six seeds, recorded on the circuits of commit 3842cb6) gave -91.8 dBc/Hz at 1 MHz from "
                  "its phase diffusion, 0.4 dB above the model's form for the same current and 6.5 dB above the original "
                  "form, so the model keeps 2 F k T / P (`doc/notes/phase-noise-estimate.md`).")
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


def parse_table(path):
    """Rows of sign-off's spec/table.md, each a dict of its columns (text) with the numbers
    under 'worst', 'least' and 'greatest' (None when empty)."""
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
            "typical": typical(values.get(entry["name"], []), (entry.get("min"), entry.get("max"))),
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
    """(case, VDD, temp, code, VTUNE, power mW, current mA) text rows; mismatch samples as one row."""
    rows, samples = [], {}
    for name, case in cases.items():
        match = re.fullmatch(r"(.+)_sample_\d+", name)
        if match:
            samples.setdefault(match.group(1), []).append(case)
            continue
        rows.append((name, f"{case['vdd']:g}", f"{case['temp']:g}", str(case["band"]), f"{case['vtune']:g}",
                     f"{case['power_mw']:.2f}", f"{case['power_mw'] / case['vdd']:.2f}"))
    for name, group in samples.items():
        powers = [case["power_mw"] for case in group]
        currents = [case["power_mw"] / case["vdd"] for case in group]
        first = group[0]
        rows.append((f"{name}, {len(group)} mismatch samples", f"{first['vdd']:g}", f"{first['temp']:g}", str(first["band"]), f"{first['vtune']:g}",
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

MODEL_KEYS = ("corner", "vdd", "temp", "tune_v", "curves", "table", "kvco_mhz_per_v", "overlap_mhz", "f_low_ghz",
              "f_high_ghz", "tran", "phase_noise", "settle")
POINT_KEYS = ("code", "vtune", "q", "noise_factor", "p_mw", "fc_hz", "amp_v", "offsets_hz", "terms_dbc", "fm_dbc",
              "total_dbc", "pn_1mhz_dbc", "pn_100k_dbc")


def _missing(mapping, keys, where):
    if not isinstance(mapping, dict):
        raise DatasheetError(f"{where}: not a table of keys")
    lost = [key for key in keys if key not in mapping]
    if lost:
        raise DatasheetError(f"{where}: no {', '.join(lost)}")


def load_model(path):
    """model.json of one corner, with the keys that the datasheet reads."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the model bench writes it")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    _missing(model, MODEL_KEYS, path)
    _missing(model["curves"], [str(code) for code in CODES], f"{path}: curves")
    noise = model["phase_noise"]
    _missing(noise, ("f0_ghz", "pn_1mhz_dbc", "pn_100k_dbc", "worst", "worst_100k", "points"), f"{path}: phase_noise")
    for index, point in enumerate(noise["points"]):
        _missing(point, POINT_KEYS, f"{path}: phase_noise point {index}")
        _missing(point["terms_dbc"], ("leeson",), f"{path}: phase_noise point {index}: terms_dbc")
    for index in (noise["worst"], noise["worst_100k"]):
        if not isinstance(index, int) or not 0 <= index < len(noise["points"]):
            raise DatasheetError(f"{path}: phase_noise worst {index!r} is no index of its points")
    _missing(model["settle"], ("code", "vtune", "settle_us"), f"{path}: settle")
    return model


def model_point(model, code, vtune, where="model"):
    """The model table's row of one code at one tune voltage."""
    for row in model["table"]:
        if row["code"] == code and abs(row["vtune"] - vtune) < 1e-3:
            return row
    raise DatasheetError(f"{where}: table has no row of code {code} at {vtune:.4g} V")


def load_models(run):
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; the run has no model bench")
    return {corner: load_model(folder / corner / "model.json") for corner in CORNERS}


def _at(offsets, curve, offset):
    return float(np.interp(np.log10(offset), np.log10(offsets), curve))


def largest_terms(point, count=TERMS_SHOWN, offsets=(1e6, 1e5)):
    """The FM terms among the `count` largest at any of `offsets`, largest at the first first."""
    grid = point["offsets_hz"]
    terms = {name: curve for name, curve in point["terms_dbc"].items() if name != "leeson"}
    picked = []
    for offset in offsets:
        for name in sorted(terms, key=lambda name: _at(grid, terms[name], offset), reverse=True)[:count]:
            if name not in picked:
                picked.append(name)
    return picked


def noise_terms(point):
    """(term, [dBc/Hz at each of OFFSETS]): Leeson, the largest FM terms at 1 MHz and 100 kHz,
    the other FM terms summed as power, the FM of every node summed with its correlations,
    and the total."""
    grid = np.array(point["offsets_hz"], dtype=float)
    terms = {name: np.array(curve, dtype=float) for name, curve in point["terms_dbc"].items()}
    shown = largest_terms(point)
    rest = [name for name in terms if name not in shown and name != "leeson"]
    rows = [("Leeson", terms["leeson"])] + [(name, terms[name]) for name in shown]
    if rest:
        rows.append((f"other FM terms ({', '.join(rest)}), as power", 10 * np.log10(sum(10 ** (terms[name] / 10) for name in rest))))
    rows += [("FM, correlated sum", np.array(point["fm_dbc"], dtype=float)), ("total", np.array(point["total_dbc"], dtype=float))]
    return [(name, [_at(grid, curve, offset) for offset in OFFSETS]) for name, curve in rows]


def beta_line(offset):
    """The beta separation line in phase-noise terms, L = 4 ln 2 / (pi^2 df), as a ratio per Hz.

    Where the phase noise lies above it, the frequency noise there sets the carrier's
    linewidth and the small-angle reading L = S_phi / 2 no longer holds.
    """
    return 4 * np.log(2) / (np.pi**2 * np.asarray(offset, float))


def validity_offset(offsets, total_dbc):
    """The highest offset at which the total lies above the beta line, or None."""
    offsets = np.asarray(offsets, float)
    above = np.nonzero(np.asarray(total_dbc, float) > 10 * np.log10(beta_line(offsets)))[0]
    return float(offsets[above[-1]]) if len(above) else None


def fom(pn_dbc, f0_hz, power_mw):
    """Oscillator figure of merit at 1 MHz offset, dBc/Hz: L - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW)."""
    return pn_dbc - 20 * np.log10(f0_hz / 1e6) + 10 * np.log10(power_mw)


# plots

def _figure(title, label):
    figure, axes = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    axes.set_title(textwrap.fill(f"{title} ({label})", 80), fontsize=9)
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
        found.append((code, cases[name]["vtune"], cases[name]["freq_ghz"]))
    return found


def plot_tuning(models, cases, path, label):
    figure, axes = _figure("Tuning of codes 0 to 7: model lines, extracted-core transients", label)
    axes.axhspan(*BAND_GHZ, color="0.88")
    for corner, model in models.items():
        for code in CODES:
            axes.plot(model["tune_v"], model["curves"][str(code)]["freq_ghz"], color=COLOURS[corner], linewidth=1)
        points = tran_points(cases, corner)
        axes.plot([vtune for _, vtune, _ in points], [freq for _, _, freq in points], "o", color=COLOURS[corner],
                  markeredgecolor="black")
        axes.plot(model["tran"]["vtune"], model["tran"]["freq_ghz"], "s", color="none", markeredgecolor="black", markersize=9)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in models]
    handles += [Line2D([], [], linestyle="none", marker="o", color="0.4", markeredgecolor="black", label="transient, codes 0, 3, 7"),
                Line2D([], [], linestyle="none", marker="s", color="none", markeredgecolor="black", label="model bench's transient"),
                Patch(color="0.88", label="5.15 to 5.85 GHz")]
    axes.legend(handles=handles, fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.13), frameon=False)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    _save(figure, path)


def plot_phase_noise(models, limits, path, label):
    """Each corner's total at its worst 1 MHz point, the largest terms of the worst of them, the
    beta line, and the offsets below which the estimate does not hold."""
    figure, axes = _figure("Phase noise at 5.85 GHz, model", label)
    worst = {corner: model["phase_noise"]["points"][model["phase_noise"]["worst"]] for corner, model in models.items()}
    corner = max(worst, key=lambda name: worst[name]["pn_1mhz_dbc"])
    point = worst[corner]
    offsets = np.array(point["offsets_hz"])
    for name, colour in zip(largest_terms(point)[:TERMS_SHOWN], TERM_COLOURS):
        axes.semilogx(offsets, point["terms_dbc"][name], linewidth=1, color=colour, label=f"{name}, {corner}")
    axes.semilogx(offsets, point["terms_dbc"]["leeson"], "--", linewidth=1, color="black", label=f"Leeson, {corner}")
    bound = []
    for name, other in worst.items():
        axes.semilogx(other["offsets_hz"], other["total_dbc"], color=COLOURS[name], linewidth=2.2, label=f"total {name}, code {other['code']}")
        bound.append(validity_offset(other["offsets_hz"], other["total_dbc"]))
    axes.semilogx(offsets, 10 * np.log10(beta_line(offsets)), ":", color="black", linewidth=1, label="beta line")
    bound = [value for value in bound if value is not None]
    if bound:
        axes.axvspan(offsets[0], max(bound), color="0.85", label="estimate does not hold")
    for offset, value, text in limits:
        axes.plot([offset], [value], "v", color="black", markersize=7)
        axes.annotate(text, (offset, value), textcoords="offset points", xytext=(6, 4), fontsize=7)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-170, -40)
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


def origin(run):
    """The run folder relative to its project, and the commit of the tree it was made in."""
    run = Path(run).resolve()
    done = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel", "--short", "HEAD"], capture_output=True, text=True)
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2:
        raise DatasheetError(f"{run}: not inside a git tree, so the run's commit is unknown")
    top, commit = Path(words[0]), words[1]
    dirty = subprocess.run(["git", "-C", str(top), "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return str(run.relative_to(top)), commit + (" with uncommitted changes" if dirty else "")


def spec_limit(spec, name, side="max"):
    for entry in spec.values():
        if entry["name"] == name and side in entry:
            return entry[side]
    raise DatasheetError(f"no [[spec]] row {name} with a {side}")


def fill(template, values):
    """The template with every {name} replaced; a name without a value, or a value without a place, fails."""
    names = set(re.findall(r"\{(\w+)\}", template))
    if names != set(values):
        raise DatasheetError(f"template and figures differ: {sorted(names ^ set(values))}")
    return re.sub(r"\{(\w+)\}", lambda match: str(values[match.group(1)]), template)


def build(run, out, source, gds, config):
    run, out = Path(run), Path(out)
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no such file; run make signoff first")
    verdict = json.loads(report.read_text()).get("verdict")
    if verdict is None:
        raise DatasheetError(f"{report}: no verdict")
    where, commit = origin(run)
    label = f"sign-off run at commit {commit}"

    spec = load_spec(config)
    rows = characteristics(parse_table(run / "spec" / "table.md"), spec, read_values(run / "spec" / "values.csv"))
    cases = tran_cases(run)
    levels = {corner: harmonics(cases[corner]["folder"]) for corner in CORNERS}
    models = load_models(run)
    width, height = layout_size(Path(gds) if gds else run / "cells" / "cabo_core" / "flat.gds")
    if not (out / "layout.png").is_file():
        raise DatasheetError(f"{out / 'layout.png'}: no such file; make layout draws it")
    diagram, pins = readme_parts(ROOT / "README.md")
    limits = [(1e6, spec_limit(spec, "phase_noise"), "limit"), (1e6, spec_limit(spec, "phase_noise_stretch"), "stretch, tt"),
              (1e5, spec_limit(spec, "phase_noise_100k"), "limit at 100 kHz")]

    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(models, cases, out / "tuning.png", label)
    plot_phase_noise(models, limits, out / "phase_noise.png", label)
    plot_startup(cases["tt"]["folder"], out / "startup.png", label)

    pn = {corner: model["phase_noise"] for corner, model in models.items()}
    tuning, noise, validity = [], [], []
    for corner, model in models.items():
        vdd = model["vdd"]
        cells = [[str(code)] + [f"{row[key]:{form}}" for vtune in (0, vdd / 2, vdd) for row in [model_point(model, code, vtune)]
                                for key, form in (("freq_ghz", ".4f"), ("amp_v", ".3f"))] + [f"{model['kvco_mhz_per_v'][str(code)]:.0f}"]
                 for code in CODES]
        tuning += [f"### Tuning, {corner} ({vdd:g} V, {model['temp']:g} C)", "",
                   *_table(("Code", "f, 0 V (GHz)", "Amp, 0 V (V)", f"f, {vdd / 2:g} V (GHz)", f"Amp, {vdd / 2:g} V (V)",
                            f"f, {vdd:g} V (GHz)", f"Amp, {vdd:g} V (V)", "Kvco (MHz/V)"), cells),
                   "", f"Range {model['f_low_ghz']:.4f} to {model['f_high_ghz']:.4f} GHz, least overlap of adjacent codes "
                   f"{model['overlap_mhz']:.1f} MHz.", ""]
        worst = {pn[corner]["worst"]: "1 MHz", pn[corner]["worst_100k"]: "100 kHz"}
        for index, at in sorted(worst.items()):
            point = pn[corner]["points"][index]
            noise += [f"{corner}, worst at {'1 MHz and 100 kHz' if len(worst) == 1 else at}: code {point['code']}, VTUNE "
                      f"{point['vtune']:.3f} V, loaded Q {point['q']:.2f}, noise factor {point['noise_factor']:.2f}, tank power "
                      f"{point['p_mw']:.2f} mW, flicker corner {point['fc_hz'] / 1e3:.0f} kHz, amplitude {point['amp_v']:.3f} V.", "",
                      *_table(("Term (dBc/Hz)", "100 kHz", "1 MHz", "10 MHz"),
                              [(name, *(f"{value:.1f}" for value in values)) for name, values in noise_terms(point)]), ""]
        point = pn[corner]["points"][pn[corner]["worst"]]
        bound = validity_offset(point["offsets_hz"], point["total_dbc"])
        validity.append(f"{corner}: {'nowhere above 10 kHz' if bound is None else f'below {bound / 1e3:.0f} kHz'}")

    tt = levels["tt"][1]
    values = {
        "described": f"the sign-off run in `{where}` of a tree at commit {commit}" + (f" ({source})" if source else ""),
        "verdict": verdict,
        "diagram": diagram,
        "pins": "\n".join(pins),
        "characteristics": "\n".join(_table(("Parameter", "Limit", "Typical", "Worst", "Range", "Unit", "Status", "Source"),
                                            [tuple(row.values()) for row in rows])),
        "model_source": MODEL_SOURCE,
        "settling": "\n".join(_table(("Corner", "Code", "VTUNE (V)", "Settling (us)"),
                                     [(corner, settle["code"], f"{settle['vtune']:.3f}", f"{settle['settle_us']:.0f}")
                                      for corner, model in models.items() for settle in [model["settle"]]])),
        "tran_vtune": f"{cases['tt']['vtune']:g}",
        "tran_code": cases["tt"]["band"],
        "supply": "\n".join(_table(("Case", "VDD (V)", "Temp (C)", "Code", "VTUNE (V)", "Power (mW)", "Current (mA)"), supply_rows(cases))),
        "harmonics": "\n".join(_table(("Corner", "Frequency (GHz)", "Output", "Fundamental (dBm)", "H2 (dBc)", "H3 (dBc)"),
                                      [(corner, f"{levels[corner][0]:.4f}", output, f"{level:.1f}", f"{second:.1f}", f"{third:.1f}")
                                       for corner in CORNERS for output, (level, second, third) in levels[corner][1].items()])),
        "h2_single": f"{-tt['OUTP, 50 ohm'][1]:.1f}",
        "h2_differential": f"{tt['OUTP - OUTN, 100 ohm differential'][1]:.1f}",
        "edge_ns": f"{post.EDGE * 1e9:g}",
        "label": label,
        "layout": "\n".join(_table(("Cell", "Width (um)", "Height (um)", "Area (mm2)"),
                                   [("cabo_core", f"{width:.1f}", f"{height:.1f}", f"{width * height / 1e6:.3f}")])),
        "layout_source": f"`{gds}`" if gds else f"the run's flat copy (`cells/cabo_core/flat.gds` of the {label})",
        "tuning": "\n".join(tuning).rstrip(),
        "agreement": "\n".join(_table(
            ("Corner", "Code", "VTUNE (V)", "Transient f (GHz)", "Model f (GHz)", "f difference (%)", "Transient amp (V)",
             "Model amp (V)", "Amp difference (%)"),
            [(corner, tran["code"], f"{tran['vtune']:g}", f"{tran['freq_ghz']:.4f}", f"{tran['model_freq_ghz']:.4f}",
              f"{tran['f_agree_pct']:.2f}", f"{tran['amp_v']:.3f}", f"{tran['model_amp_v']:.3f}", f"{tran['amp_agree_pct']:.1f}")
             for corner, model in models.items() for tran in [model["tran"]]])),
        "leeson_verdict": LEESON_VERDICT,
        "f0_ghz": f"{pn['tt']['f0_ghz']:g}",
        "terms_shown": TERMS_SHOWN,
        "noise": "\n".join(noise).rstrip(),
        "validity": ", ".join(validity),
        "fom": "\n".join(_table(("Corner", "f0 (GHz)", "L(1 MHz) (dBc/Hz)", "P (mW)", "FoM (dBc/Hz)"),
                                [(corner, f"{noise['f0_ghz']:g}", f"{noise['pn_1mhz_dbc']:.1f}", f"{cases[corner]['power_mw']:.2f}",
                                  f"{fom(noise['pn_1mhz_dbc'], noise['f0_ghz'] * 1e9, cases[corner]['power_mw']):.1f}")
                                 for corner, noise in pn.items()])),
    }
    (out / "datasheet.md").write_text(fill(TEMPLATE.read_text(), values))
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cabo.datasheet", description="CABO datasheet from a sign-off run")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help=f"sign-off run folder (default {DEFAULT_RUN})")
    parser.add_argument("--source", help="how the run was made, e.g. 'CI run, 8 cores, 600 s, exit 0'")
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
