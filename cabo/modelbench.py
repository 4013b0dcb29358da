"""The model bench: block runs of the extracted core at one corner, the model's fit and figures.

Run by the sign-off tool as the command bench `model` (signoff/cabo.toml), in the project's
root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set:
python3 -m cabo.modelbench. Every run is simulated here, in a folder of its own under
SIGNOFF_DIR; nothing is read from other benches. Prints 'name = number' lines, writes
model.json beside them, and exits non-zero when a simulation or a measure fails.

python3 -m cabo.modelbench table MODEL.JSON prints the model's table for a reader.
"""
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loop, model, waveform
from .table import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CODES = range(8)
# the tune steps of benches/model/tank.sp
TUNE_STEPS = (0, 0.12, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.08, 1.2, 1.32)
SUPPLY_ENDS = (1.08, 1.32)
TEMP_ENDS = (-40, 85)
# describing-function runs: code 3 at mid-tune, two frequencies, amplitudes around the settled one
DRIVE_CODE, DRIVE_TUNE = 3, 0.6
DRIVE_FREQ = (5.2e9, 5.9e9)
DRIVE_AMPLITUDE = (0.35, 0.6, 0.85, 1.1, 1.35, 1.6, 1.85)
DRIVE_END, DRIVE_WINDOW = 6e-9, 2e-9
# the tran bench's own code and tune, and its window
TRAN_CODE, TRAN_TUNE = 3, 0.6
TRAN_END, TRAN_WINDOW = 30e-9, 8e-9
PN_FREQ = 5.85e9
OFFSETS = np.logspace(4, 7, 31)
# Nodes of benches/model/lf.sp: the gate and channel nodes move the varactor directly; the taps
# and VREF reach it through them. VBT and CT move the pair, and VBB the buffer's current and so
# its load on the emitters (drive.sp, large-signal runs).
DIRECT_NODES = ("tune", "op1", "on1", "op2", "on2", "op3", "on3", "op4", "on4", "op5", "on5")
UPSTREAM_NODES = ("vb1", "vb2", "vb3", "vb4", "vref")
AC_NODES = DIRECT_NODES + UPSTREAM_NODES
# DC test currents of about 10 mV: VBT sits behind 40 kohm, CT behind the tap's 25 ohm and its loop
DRIVE_NODES = {"vbt": ("ip_vbt", 0.25e-6, "v(x1.xvco.xcore.vbt)"), "ct": ("ip_ct", 300e-6, "v(x1.xvco.ct)"),
               "vbb": ("ip_vbb", 20e-6, "v(x1.xvco.vbb)")}
# the entries of fmsum.sp's sum and of settle.sp's record
SUM_NODES = DIRECT_NODES + ("vref", "vbt", "ct", "vbb")
# settle.sp's run, and the frequency error that counts as settled
SETTLE_END = 8e-3
SETTLE_TOLERANCE = 10e6
AMPLITUDES = np.linspace(0.05, 1.85, 181)
# the tolerance that a run stopped on a time step tries instead of its deck's own
RETRY_TOLERANCE = "reltol=1e-4"


# decks and runs

def levels(cells_text):
    """spice/cabo.sp with its includes inlined and the cells that sign-off supplies left out."""
    listed = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", cells_text, re.M | re.I)}

    def inline(path):
        out = []
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                out.extend(inline(path.parent / words[1].strip("'\"")))
            else:
                out.append(line)
        return out

    kept, skipping = [], False
    for line in inline(ROOT / "spice" / "cabo.sp"):
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1] in listed:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    return "\n".join(kept) + "\n"


def header_at(text, vdd, temp):
    """The corner's header with its supply and temperature set to another condition."""
    if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise MeasureError("the sign-off header has no .temp or .param vdd line")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
    return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text, flags=re.M)


class Runner:
    def __init__(self, folder, header, cells):
        self.folder, self.header, self.cells = folder, header, cells
        self.levels = levels(cells)

    def run(self, name, deck, params, vdd, temp):
        """One ngspice run of a deck in benches/model, in its own folder."""
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text(header_at(self.header, vdd, temp))
        (where / "cells.spice").write_text(self.cells)
        (where / "levels.sp").write_text(self.levels)
        for include in ("pins.inc", "openloop.inc"):
            (where / include).write_text((ROOT / "benches" / include).read_text())
        (where / "params.inc").write_text(".param " + " ".join(f"{key}={value:.10g}" if not isinstance(value, str) else f"{key}={value}" for key, value in params.items()) + "\n")
        text = (DECKS / deck).read_text()
        # The driven pair at the range's ends stalls at one tolerance or the other (ff, 1.32 V,
        # -40 C needs reltol 1e-4; ss, 1.08 V, -40 C stalls with it), so a run that stops on
        # a time step is run once more with the other; the log names the options used.
        own = re.search(r"^\.option (.*)$", text, re.M)
        own = own.group(1).strip() if own else ""
        other = own.replace(RETRY_TOLERANCE, "").strip() if RETRY_TOLERANCE in own else f"{own} {RETRY_TOLERANCE}"
        for options in (own, other):
            (where / deck).write_text(re.sub(r"^\.option .*$", f".option {options}", text, count=1, flags=re.M))
            with open(where / "run.log", "w") as log:
                code = subprocess.run(["ngspice", "-b", deck], cwd=where, stdout=log, stderr=subprocess.STDOUT).returncode
                log.write(f"\n.option {options}\n")
            bad = [line for line in (where / "run.log").read_text(errors="replace").splitlines()
                   if re.match(r"\s*(error|fatal)", line, re.I) or "simulation interrupted" in line.lower() or "timestep too small" in line.lower()]
            if code == 0 and not bad:
                return where
            if not any("timestep too small" in line.lower() for line in bad) or not re.search(r"^\.option ", text, re.M):
                break
        raise MeasureError(f"{name}: ngspice {'exit ' + str(code) if code else 'error'}: {bad[0].strip() if bad else ''}")

    def run_all(self, jobs, workers):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {name: pool.submit(self.run, name, *job) for name, job in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


def _pins(band, vtune, **more):
    return {"band": band, "vtune": vtune, "vsup": "vdd", "enable_at": 1e-9, "enable_held": 1, **more}


# tables

def _sweep(path):
    table = read(path, {"frequency": float, "z": complex})
    return table["frequency"], 1 / table["z"]


def _at(freq, values, where):
    return np.interp(where, freq, values.real) + 1j * np.interp(where, freq, values.imag)


def _printed(path):
    """The 'name = value' lines of an ngspice print redirected to a file."""
    found = {}
    if not Path(path).is_file():
        raise MeasureError(f"{Path(path).name}: no such file")
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except (AttributeError, ValueError):
            raise MeasureError(f"{Path(path).name}: not a printed value: {line[:60]!r}") from None
    if not found:
        raise MeasureError(f"{Path(path).name}: no value")
    return found


class Corner:
    """The model at one corner: tank and pair tables at each condition, and the solution."""

    def __init__(self, vdd0, temp0, coil, tanks, pairs):
        self.vdd0, self.temp0, self.coil, self.tanks, self.pairs = vdd0, temp0, coil, tanks, pairs
        self.freq = next(iter(tanks.values())).freq
        self.coil_y = model.coil_admittance(self.freq, *coil)
        self.pair_grids = {key: pair.grid(self.freq, AMPLITUDES) for key, pair in pairs.items()}

    def admittance(self, code, vtune, vdd, temp, amplitudes=None):
        """Y as [amplitude, frequency]: coil, the core's small-signal admittance and the pair's correction."""
        core = model.blend({key: tank.admittance(code, vtune) for key, tank in self.tanks.items()}, self.vdd0, self.temp0, vdd, temp)
        if amplitudes is None:
            pair = model.blend(self.pair_grids, self.vdd0, self.temp0, vdd, temp)
        else:
            pair = model.blend({key: p.grid(self.freq, amplitudes) for key, p in self.pairs.items()}, self.vdd0, self.temp0, vdd, temp)
        return self.coil_y + core + pair

    def solve(self, code, vtune, vdd=None, temp=None):
        vdd = self.vdd0 if vdd is None else vdd
        temp = self.temp0 if temp is None else temp
        return model.oscillation(self.freq, self.admittance(code, vtune, vdd, temp), AMPLITUDES)

    def jacobian(self, code, vtune, f0, a0):
        """dY/df and dY/dA of the whole admittance at the oscillation point."""
        step_a = 0.01
        lower, here, upper = self.admittance(code, vtune, self.vdd0, self.temp0, [a0 - step_a, a0, a0 + step_a])
        d_a = (_at(self.freq, upper, f0) - _at(self.freq, lower, f0)) / (2 * step_a)
        d_f = (_at(self.freq, here, f0 + 20e6) - _at(self.freq, here, f0 - 20e6)) / 40e6
        return d_f, d_a


def _key(vdd, temp):
    return f"v{vdd:g}_t{temp:g}"


def conditions(vdd0, temp0):
    """The corner, the supply ends other than its own, and the temperature end farthest from it."""
    other_temp = max(TEMP_ENDS, key=lambda t: abs(t - temp0))
    return [(vdd0, temp0)] + [(v, temp0) for v in SUPPLY_ENDS if abs(v - vdd0) > 1e-6] + [(vdd0, other_temp)]


def build(folder, runner, vdd0, temp0, workers):
    """Stage one: the tank and drive runs at every condition, and the transient."""
    jobs = {}
    for vdd, temp in conditions(vdd0, temp0):
        jobs["tank_" + _key(vdd, temp)] = ("tank.sp", _pins(3, 0.6), vdd, temp)
        for freq in DRIVE_FREQ:
            for amplitude in DRIVE_AMPLITUDE:
                params = _pins(DRIVE_CODE, DRIVE_TUNE, amp=amplitude, fdrive=freq, **{param: 0 for param, _, _ in DRIVE_NODES.values()})
                jobs[f"drive_{_key(vdd, temp)}_{freq / 1e9:g}g_{amplitude:g}"] = ("drive.sp", params, vdd, temp)
    jobs["tran"] = ("tran.sp", _pins(TRAN_CODE, TRAN_TUNE), vdd0, temp0)
    runner.run_all(jobs, workers)

    coil = model.coil_from_netlist((ROOT / "spice" / "cabo_coil.sp").read_text())
    tanks, pairs = {}, {}
    for vdd, temp in conditions(vdd0, temp0):
        where = folder / ("tank_" + _key(vdd, temp))
        raw = {code: [_sweep(where / f"tank_{code}_{tune:g}.txt") for tune in TUNE_STEPS] for code in CODES}
        freq = raw[0][0][0]
        admittance = {code: np.array([y - model.coil_admittance(freq, *coil) for f, y in rows]) for code, rows in raw.items()}
        tanks[vdd, temp] = model.Tank(freq, TUNE_STEPS, admittance)
        small = raw[DRIVE_CODE][TUNE_STEPS.index(DRIVE_TUNE)][1]
        correction = []
        for drive_freq in DRIVE_FREQ:
            row = []
            for amplitude in DRIVE_AMPLITUDE:
                table = read(folder / f"drive_{_key(vdd, temp)}_{drive_freq / 1e9:g}g_{amplitude:g}" / "drive.txt",
                             {"time": float, "v(x1.tp)": float, "v(x1.tn)": float, "i(bdrive)": float})
                drive = model.drive_admittance(table["time"], table["v(x1.tp)"] - table["v(x1.tn)"], table["i(bdrive)"], drive_freq, DRIVE_END, DRIVE_WINDOW)
                row.append(drive - _at(freq, small, drive_freq))
            correction.append(row)
        pairs[vdd, temp] = model.Pair(DRIVE_FREQ, DRIVE_AMPLITUDE, correction)
    return Corner(vdd0, temp0, coil, tanks, pairs)


def transient(folder):
    table = read(folder / "tran" / "tran.txt", {"time": float, "v(x1.tp)": float, "v(x1.tn)": float})
    tank = table["v(x1.tp)"] - table["v(x1.tn)"]
    freq = waveform.frequency(table["time"], tank, TRAN_END, TRAN_WINDOW)
    return freq, waveform.fundamental(table["time"], tank, TRAN_END, TRAN_WINDOW, freq)


def crossings(corner, code, vdd, target):
    """Every VTUNE in 0 to VDD where the model's frequency passes `target`."""
    tunes = np.linspace(0, vdd, 21)
    freqs = [_solved(corner, code, tune)[0] for tune in tunes]
    found = []
    for k in range(len(tunes) - 1):
        if np.isnan(freqs[k]) or np.isnan(freqs[k + 1]) or (freqs[k] - target) * (freqs[k + 1] - target) > 0:
            continue
        low, high = tunes[k], tunes[k + 1]
        sign = np.sign(freqs[k] - target)
        for _ in range(12):
            middle = (low + high) / 2
            if np.sign(_solved(corner, code, middle)[0] - target) == sign:
                low = middle
            else:
                high = middle
        found.append((low + high) / 2)
    return found


def _solved(corner, code, tune):
    solution = corner.solve(code, tune)
    return solution if solution else (np.nan, np.nan)


def phase_noise(folder, runner, corner, code, vtune, workers):
    """Stage two at one point where the model puts 5.85 GHz: Leeson's term, every FM term and their sum with its phase."""
    f0, a0 = corner.solve(code, vtune)
    name = f"pn_{code}_{vtune:.4f}"
    jobs = {
        f"{name}_fixture": ("fixture.sp", {"band": code, "vtune": vtune, "vsup": "vdd", "drive_p": 0.5, "drive_n": -0.5, "probe": 0}, corner.vdd0, corner.temp0),
        f"{name}_lf": ("lf.sp", _pins(code, vtune, probe_ac=1, **{f"ip_{node}": 0 for node in AC_NODES}, **{f"ac_{node}": 0 for node in AC_NODES}), corner.vdd0, corner.temp0),
    }
    for node, (param, current, _) in DRIVE_NODES.items():
        for sign in (1, -1):
            params = _pins(code, vtune, amp=a0, fdrive=f0, **{other: 0 for other, _, _ in DRIVE_NODES.values()})
            params[param] = sign * current
            jobs[f"{name}_drive_{node}_{sign}"] = ("drive.sp", params, corner.vdd0, corner.temp0)
    runner.run_all(jobs, workers)
    temp = corner.temp0

    # loaded Q, the tank's loss and its noise, from the open loop
    sweep = read(folder / f"{name}_fixture" / "loop.txt", {"frequency": float, "loop": complex})
    _, _, quality = loop.resonance(sweep["frequency"], sweep["loop"])
    freq, tank = _sweep(folder / f"{name}_fixture" / "tank.txt")
    conductance = _at(freq, tank, f0).real
    noise = read(folder / f"{name}_fixture" / "noise.txt", {"frequency": float, "inoise_spectrum": float})
    current = np.interp(f0, noise["frequency"], noise["inoise_spectrum"])
    factor = model.noise_factor(current, conductance, temp)
    power = model.tank_power(conductance, a0)
    emitter = read(folder / f"{name}_lf" / "noise_emitter.txt", {"frequency": float, "onoise_spectrum": float})
    corner_hz = model.flicker_corner(emitter["frequency"], emitter["onoise_spectrum"])
    terms = {"leeson": model.leeson(OFFSETS, PN_FREQ, quality, factor, power, corner_hz, temp)}

    # frequency modulation of each low-frequency node, its DC sensitivity first
    d_f, d_a = corner.jacobian(code, vtune, f0, a0)
    lf = folder / f"{name}_lf"
    gains, steps = {}, {}
    for node in AC_NODES:
        ys, ops = [], []
        for sign in (1, -1):
            f, y = _sweep(lf / f"tank_{node}_{sign}.txt")
            ys.append(_at(f, y, f0))
            ops.append(_printed(lf / f"op_{node}_{sign}.txt"))
        steps[node] = {other: (ops[0][f"v(n_{other})"] - ops[1][f"v(n_{other})"]) / 2 for other in AC_NODES}
        gains[node] = model.sensitivity(d_f, d_a, (ys[0] - ys[1]) / 2) / steps[node][node]
    # A tap or VREF moves the varactor through the gate and channel nodes, which it reaches
    # through filters; what its DC step does besides (VREF biases the bank) is taken as unfiltered.
    spectra, rests = {}, {}
    for node in UPSTREAM_NODES:
        table = read(lf / f"transfer_{node}.txt", {"frequency": float, **{f"v(n_{other})": complex for other in AC_NODES}})
        if not np.allclose(table["frequency"], OFFSETS, rtol=1e-6):
            raise MeasureError(f"transfer_{node}.txt does not lie on the offsets")
        through = sum(gains[other] * table[f"v(n_{other})"] / table[f"v(n_{node})"] for other in DIRECT_NODES)
        rest = gains[node] - sum(gains[other] * steps[node][other] / steps[node][node] for other in DIRECT_NODES)
        spectra[node] = np.abs(through + rest)
        rests[node] = rest
    for node, (param, current, probe) in DRIVE_NODES.items():
        ys, vs = [], []
        for sign in (1, -1):
            where = folder / f"{name}_drive_{node}_{sign}"
            table = read(where / "drive.txt", {"time": float, "v(x1.tp)": float, "v(x1.tn)": float, "i(bdrive)": float})
            ys.append(model.drive_admittance(table["time"], table["v(x1.tp)"] - table["v(x1.tn)"], table["i(bdrive)"], f0, DRIVE_END, DRIVE_WINDOW))
            vs.append(_printed(where / "op.txt")[probe])
        gains[node] = model.sensitivity(d_f, d_a, (ys[0] - ys[1]) / 2) / ((vs[0] - vs[1]) / 2)
    densities = {node: _density(folder / f"{name}_lf" / f"noise_{node}.txt") for node in AC_NODES}
    densities.update(_drive_densities(folder / f"{name}_lf"))
    for node, gain in gains.items():
        terms[node] = model.fm_term(spectra.get(node, gain), densities[node], OFFSETS)
    independent = sum(terms.values())

    # The nodes summed with their phase: one .noise run of the frequency itself. VREF's entry is
    # only the part of its sensitivity that the gate and channel nodes leave unexplained (it
    # biases the band bank), kept so that nothing is lost; its path through the divider reaches
    # the sum at the channel nodes. What the taps leave unexplained is the bank's response to
    # the few mV that VREF moves with them (0.1 to 8% of a tap's sensitivity at tt), which VREF's
    # own entry carries in this run.
    summed = {node: rests["vref"] if node == "vref" else gains[node] for node in SUM_NODES}
    fm = fm_sum(runner, f"{name}_fmsum", code, vtune, summed, corner.vdd0, corner.temp0)
    total = terms["leeson"] + fm
    return {
        "code": code, "vtune": vtune, "f0_ghz": f0 / 1e9, "amp_v": a0, "q": quality, "noise_factor": factor,
        "p_mw": power / 1e-3, "conductance_ms": conductance / 1e-3, "fc_hz": corner_hz,
        "k_mhz_per_v": {node: gain / 1e6 for node, gain in gains.items()},
        "k_1mhz_mhz_per_v": {node: float(np.interp(1e6, OFFSETS, spectrum)) / 1e6 for node, spectrum in spectra.items()},
        "k_sum_mhz_per_v": {node: gain / 1e6 for node, gain in summed.items()},
        "offsets_hz": OFFSETS.tolist(),
        "terms_dbc": {node: model.dbc(value).tolist() for node, value in terms.items()},
        "fm_dbc": model.dbc(fm).tolist(),
        "total_dbc": model.dbc(total).tolist(),
        "independent_total_dbc": model.dbc(independent).tolist(),
        "pn_1mhz_dbc": _at_offset(total, 1e6),
        "pn_100k_dbc": _at_offset(total, 1e5),
        "independent_1mhz_dbc": _at_offset(independent, 1e6),
        "independent_100k_dbc": _at_offset(independent, 1e5),
    }


def _at_offset(ratio, offset):
    return float(model.dbc(np.interp(offset, OFFSETS, ratio)))


def fm_sum(runner, name, code, vtune, gains, vdd, temp):
    """Phase noise of the frequency noise of the summed nodes, (K v)^2 / (2 df^2) of the sum."""
    params = _pins(code, vtune, **{f"k_{node}": gains[node] / 1e6 for node in SUM_NODES})
    where = runner.run(name, "fmsum.sp", params, vdd, temp)
    # the sum's output is in MHz
    return model.fm_term(1e6, _density(where / "noise_fm.txt"), OFFSETS)


def frequency_error(path, gains):
    """Time and the frequency error sum K_i (v_i(t) - v_i(end)) of settle.sp's record."""
    table = read(path, {"time": float, **{f"v(n_{node})": float for node in SUM_NODES}})
    error = sum(gains[node] * (table[f"v(n_{node})"] - table[f"v(n_{node})"][-1]) for node in SUM_NODES)
    return table["time"], error


def settling_time(time, error, tolerance, end):
    """Time from which |error| stays within `tolerance`, in a record that must run to `end`.

    The error is taken against the record's last value, so a record still moving at its end
    would look settled: its last tenth must stay within a tenth of the tolerance, and the
    settling time must fall before that tenth.
    """
    time, error = np.asarray(time, float), np.asarray(error, float)
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.1f} us, before {end * 1e6:.1f} us")
    tail = error[time >= 0.9 * end]
    if len(tail) < 2 or np.ptp(tail) > tolerance / 10:
        raise MeasureError(f"the frequency still moves by {np.ptp(tail) / 1e6:.2f} MHz in the last tenth of the run")
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if not len(outside):
        return 0.0
    k = outside[-1]
    share = (np.abs(error[k]) - tolerance) / (np.abs(error[k]) - np.abs(error[k + 1]))
    settled = time[k] + share * (time[k + 1] - time[k])
    if settled >= 0.9 * end:
        raise MeasureError(f"the frequency settles at {settled * 1e6:.1f} us, in the last tenth of the run")
    return settled


def settle(folder, runner, point, vdd, temp):
    """Stage three: the bias nodes' settling after IREF starts, at one point, as a frequency error."""
    name = f"settle_{point['code']}_{point['vtune']:.4f}"
    runner.run(name, "settle.sp", {"band": point["code"], "vtune": point["vtune"], "vsup": "vdd"}, vdd, temp)
    gains = {node: value * 1e6 for node, value in point["k_sum_mhz_per_v"].items()}
    time, error = frequency_error(folder / name / "settle.txt", gains)
    settled = settling_time(time, error, SETTLE_TOLERANCE, SETTLE_END)
    tail = error[time >= 0.9 * SETTLE_END]
    return {"code": point["code"], "vtune": point["vtune"], "settle_us": settled / 1e-6, "tolerance_mhz": SETTLE_TOLERANCE / 1e6,
            "end_us": SETTLE_END / 1e-6, "tail_mhz": float(np.ptp(tail)) / 1e6, "start_error_mhz": float(error[0]) / 1e6}


def _density(path):
    table = read(path, {"frequency": float, "onoise_spectrum": float})
    if table["frequency"][0] > OFFSETS[0] * 1.001 or table["frequency"][-1] < OFFSETS[-1] * 0.999:
        raise MeasureError(f"{path.name} does not span {OFFSETS[0]:g} to {OFFSETS[-1]:g} Hz")
    return np.interp(OFFSETS, table["frequency"], table["onoise_spectrum"])


def _drive_densities(folder):
    """VBT, CT and VBB noise: lf.sp writes them beside the varactor nodes."""
    return {node: _density(folder / f"noise_{node}.txt") for node in DRIVE_NODES}


# the bench

def bench(folder, header, cells, name, vdd0, temp0, workers):
    runner = Runner(folder, header, cells)
    corner = build(folder, runner, vdd0, temp0, workers)
    figures, record = {}, {"corner": name, "vdd": vdd0, "temp": temp0, "source": "model fitted to block runs of the extracted core"}

    # against the transient
    tran_freq, tran_amp = transient(folder)
    solution = corner.solve(TRAN_CODE, TRAN_TUNE)
    if solution is None:
        raise MeasureError(f"the model does not oscillate at code {TRAN_CODE}, {TRAN_TUNE} V")
    model_freq, model_amp = solution
    record["tran"] = {"code": TRAN_CODE, "vtune": TRAN_TUNE, "freq_ghz": tran_freq / 1e9, "amp_v": tran_amp,
                      "model_freq_ghz": model_freq / 1e9, "model_amp_v": model_amp,
                      "f_agree_pct": 100 * abs(model_freq - tran_freq) / tran_freq, "amp_agree_pct": 100 * abs(model_amp - tran_amp) / tran_amp}

    # tuning curves in twentieths of VDD
    tunes = np.linspace(0, vdd0, 21)
    curves = {code: [_solved(corner, code, tune) for tune in tunes] for code in CODES}
    if any(np.isnan(f) for rows in curves.values() for f, _ in rows):
        raise MeasureError("the model does not oscillate everywhere in the tune range")
    record["tune_v"] = tunes.tolist()
    record["curves"] = {str(code): {"freq_ghz": [f / 1e9 for f, _ in rows], "amp_v": [a for _, a in rows]} for code, rows in curves.items()}
    record["table"] = [{"code": code, "vtune": tunes[k], "freq_ghz": curves[code][k][0] / 1e9, "amp_v": curves[code][k][1]} for code in CODES for k in (0, 10, 20)]
    record["kvco_mhz_per_v"] = {str(code): float(np.abs(np.diff([f for f, _ in rows])).max() / (vdd0 / 20) / 1e6) for code, rows in curves.items()}
    bands = [tuple(sorted((rows[0][0], rows[-1][0]))) for rows in curves.values()]
    record["overlap_mhz"] = loop.overlap(bands) / 1e6
    record["f_low_ghz"] = min(low for low, _ in bands) / 1e9
    record["f_high_ghz"] = max(high for _, high in bands) / 1e9

    # code 3 at the tran bench's tune across the supply and temperature ranges
    record["conditions"] = []
    for vdd in (SUPPLY_ENDS[0], 1.2, SUPPLY_ENDS[1]):
        for temp in (TEMP_ENDS[0], 27, TEMP_ENDS[1]):
            solved = corner.solve(TRAN_CODE, TRAN_TUNE, vdd=vdd, temp=temp)
            record["conditions"].append({"vdd": vdd, "temp": temp, "freq_ghz": solved[0] / 1e9 if solved else None, "amp_v": solved[1] if solved else None})

    # phase noise at every code and tune that reach 5.85 GHz
    points = [phase_noise(folder, runner, corner, code, tune, workers) for code in CODES for tune in crossings(corner, code, vdd0, PN_FREQ)]
    if not points:
        raise MeasureError("no code reaches 5.85 GHz in the model")
    worst = model.worst(points, "pn_1mhz_dbc")
    worst_100k = model.worst(points, "pn_100k_dbc")
    record["phase_noise"] = {"f0_ghz": PN_FREQ / 1e9, "pn_1mhz_dbc": worst["pn_1mhz_dbc"], "worst": points.index(worst),
                             "pn_100k_dbc": worst_100k["pn_100k_dbc"], "worst_100k": points.index(worst_100k), "points": points}

    # bias settling at the worst 1 MHz point
    record["settle"] = settle(folder, runner, worst, vdd0, temp0)

    figures["pn_1mhz_dbc"] = worst["pn_1mhz_dbc"]
    figures["f_agree_pct"] = record["tran"]["f_agree_pct"]
    figures["amp_agree_pct"] = record["tran"]["amp_agree_pct"]
    figures["model_freq_ghz"] = model_freq / 1e9
    figures["tran_freq_ghz"] = tran_freq / 1e9
    figures["model_amp_v"] = model_amp
    figures["tran_amp_v"] = tran_amp
    figures["model_f_low_ghz"] = record["f_low_ghz"]
    figures["model_f_high_ghz"] = record["f_high_ghz"]
    figures["model_overlap_mhz"] = record["overlap_mhz"]
    for point in points:
        tag = f"code{point['code']}"
        figures[f"pn_{tag}_vtune_v"] = point["vtune"]
        figures[f"pn_{tag}_1mhz_dbc"] = point["pn_1mhz_dbc"]
        figures[f"pn_{tag}_100k_dbc"] = point["pn_100k_dbc"]
    at_1mhz = int(np.argmin(np.abs(OFFSETS - 1e6)))
    at_100k = int(np.argmin(np.abs(OFFSETS - 1e5)))
    figures["pn_q_loaded"] = worst["q"]
    figures["pn_noise_factor"] = worst["noise_factor"]
    figures["pn_tank_power_mw"] = worst["p_mw"]
    figures["pn_flicker_corner_khz"] = worst["fc_hz"] / 1e3
    for node, values in worst["terms_dbc"].items():
        figures[f"pn_term_{node}_1mhz_dbc"] = values[at_1mhz]
    figures["pn_fm_1mhz_dbc"] = worst["fm_dbc"][at_1mhz]
    figures["pn_independent_1mhz_dbc"] = worst["independent_1mhz_dbc"]
    figures["pn_100k_dbc"] = worst_100k["pn_100k_dbc"]
    for node, values in worst_100k["terms_dbc"].items():
        figures[f"pn_term_{node}_100k_dbc"] = values[at_100k]
    figures["pn_fm_100k_dbc"] = worst_100k["fm_dbc"][at_100k]
    figures["pn_independent_100k_dbc"] = worst_100k["independent_100k_dbc"]
    figures["settle_us"] = record["settle"]["settle_us"]
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    return figures


def table(path):
    """The model's table for a reader, from a bench's model.json."""
    record = json.loads(Path(path).read_text())
    lines = [f"CABO model at {record.get('corner', Path(path).parent.name)}: {record['vdd']:g} V, {record['temp']:g} C ({record['source']})", ""]
    lines.append("| Code | f at 0 V (GHz) | A (V) | f at VDD/2 (GHz) | A (V) | f at VDD (GHz) | A (V) | Kvco max (MHz/V) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    rows = {(row["code"], round(row["vtune"], 6)): row for row in record["table"]}
    for code in CODES:
        cells = [rows[code, round(t, 6)] for t in (record["tune_v"][0], record["tune_v"][10], record["tune_v"][20])]
        lines.append(f"| {code} | " + " | ".join(f"{cell['freq_ghz']:.4f} | {cell['amp_v']:.3f}" for cell in cells) + f" | {record['kvco_mhz_per_v'][str(code)]:.0f} |")
    tran = record["tran"]
    lines += ["", f"Range {record['f_low_ghz']:.4f} to {record['f_high_ghz']:.4f} GHz, least overlap {record['overlap_mhz']:.1f} MHz.",
              f"Against the transient (code {tran['code']}, {tran['vtune']} V): model {tran['model_freq_ghz']:.4f} GHz, {tran['model_amp_v']:.3f} V; "
              f"transient {tran['freq_ghz']:.4f} GHz, {tran['amp_v']:.3f} V; {tran['f_agree_pct']:.2f}% and {tran['amp_agree_pct']:.1f}% apart.", ""]
    lines.append(f"Code {TRAN_CODE} at {TRAN_TUNE} V across supply and temperature, from the runs at this corner's process (GHz, V):")
    lines.append("")
    lines.append("| VDD (V) | " + " | ".join(f"{temp:g} C" for temp in (TEMP_ENDS[0], 27, TEMP_ENDS[1])) + " |")
    lines.append("|---|---|---|---|")
    for vdd in (SUPPLY_ENDS[0], 1.2, SUPPLY_ENDS[1]):
        cells = [row for row in record["conditions"] if row["vdd"] == vdd]
        lines.append(f"| {vdd:g} | " + " | ".join("no oscillation" if row["freq_ghz"] is None else f"{row['freq_ghz']:.4f}, {row['amp_v']:.3f}" for row in cells) + " |")
    lines.append("")
    noise = record["phase_noise"]
    for index, point in enumerate(noise["points"]):
        marker = " (worst)" if index == noise["worst"] else ""
        if index == noise.get("worst_100k"):
            marker += " (worst at 100 kHz)" if index != noise["worst"] else " (also at 100 kHz)"
        lines.append(f"Phase noise at {noise['f0_ghz']} GHz, code {point['code']}, VTUNE {point['vtune']:.3f} V{marker}: Q {point['q']:.2f}, F {point['noise_factor']:.2f}, "
                     f"P {point['p_mw']:.3f} mW, fc {point['fc_hz'] / 1e3:.0f} kHz, A {point['amp_v']:.3f} V")
        offsets = point["offsets_hz"]
        picks = [int(np.argmin(np.abs(np.array(offsets) - df))) for df in (1e5, 1e6, 1e7)]
        summed = point.get("k_sum_mhz_per_v", {})
        lines.append("| Term | K at DC (MHz/V) | K at 1 MHz | K in the sum | 100 kHz (dBc/Hz) | 1 MHz | 10 MHz |")
        lines.append("|---|---|---|---|---|---|---|")
        for node, values in sorted(point["terms_dbc"].items(), key=lambda item: -item[1][picks[1]]):
            gain = point["k_mhz_per_v"].get(node)
            filtered = point["k_1mhz_mhz_per_v"].get(node)
            lines.append(f"| {node} | {'' if gain is None else f'{gain:.1f}'} | {'' if filtered is None else f'{filtered:.1f}'} | "
                         f"{f'{summed[node]:.1f}' if node in summed else ''} | " + " | ".join(f"{values[k]:.1f}" for k in picks) + " |")
        if "fm_dbc" in point:
            lines.append("| FM, nodes with their phase | | | | " + " | ".join(f"{point['fm_dbc'][k]:.1f}" for k in picks) + " |")
        lines.append("| total | | | | " + " | ".join(f"{point['total_dbc'][k]:.1f}" for k in picks) + " |")
        if "independent_total_dbc" in point:
            lines.append("| total, nodes as independent | | | | " + " | ".join(f"{point['independent_total_dbc'][k]:.1f}" for k in picks) + " |")
        lines.append("")
    if "settle" in record:
        settled = record["settle"]
        lines.append(f"Bias settling from IREF's start at code {settled['code']}, VTUNE {settled['vtune']:.3f} V: within "
                     f"{settled['tolerance_mhz']:g} MHz after {settled['settle_us']:.1f} us ({settled['start_error_mhz']:.0f} MHz at the start; "
                     f"{settled['tail_mhz']:.3f} MHz over the last tenth of the {settled['end_us']:.0f} us run).")
    return "\n".join(lines)


def curves(path):
    """Tuning curves of every code in twentieths of VDD, a row a tune step."""
    record = json.loads(Path(path).read_text())
    lines = [f"Model tuning curves at {record['vdd']:g} V, {record['temp']:g} C, from {path} ({record['source']}): frequency in GHz", "",
             "| VTUNE (V) | " + " | ".join(f"code {code}" for code in CODES) + " |", "|---" * 9 + "|"]
    for k, tune in enumerate(record["tune_v"]):
        lines.append(f"| {tune:.3f} | " + " | ".join(f"{record['curves'][str(code)]['freq_ghz'][k]:.4f}" for code in CODES) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] in (["table"], ["curves"]) and len(argv) == 2:
        try:
            print((table if argv[0] == "table" else curves)(argv[1]))
        except (OSError, KeyError, ValueError) as error:
            print(f"model {argv[0]}: {argv[1]}: {error!r}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print("usage: python3 -m cabo.modelbench [table|curves MODEL.JSON]", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        name = os.environ["SIGNOFF_CORNER"]
        vdd0, temp0 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    workers = int(os.environ.get("CABO_MODEL_JOBS", "2"))
    try:
        figures = bench(folder, header, cells, name, vdd0, temp0, workers)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
