"""Phase diffusion of the whole VCO under a known white current across its tank (make diffusion).

A white current of one-sided density S_i (A^2/Hz) across the tank makes the oscillator's
phase walk: the variance of the phase change over a lag tau grows as c tau, and the phase
noise in the 1/df^2 region is L(df) = c / (4 pi^2 df^2), whatever the form of Leeson's
equation. The timing error of the zero crossings gives c as w0^2 times the slope of its
increments' variance against the lag. The run is compared with the model's prediction for
the same current, (2 F k T / P)(f0 / (2 Q df))^2 with F = S_i / (4 k T G).

python3 -m cabo.diffusion MODEL_RUN OUT [--seeds N] [--jobs N] runs the decks in OUT, one
folder a seed, with the files of MODEL_RUN (a corner's folder of the model bench, whose
model.json gives the point and its Q, conductance and amplitude), and prints the verdict.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model
from .table import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "diffusion.sp"
# the deck's record: settled after 30 ns, then 400 ns of growth
SETTLE, RECORD_END = 30e-9, 430e-9
INJECT_STEP = 5e-12
# 300 pA/rtHz, 26 dB over the tank's own 15 pA/rtHz, which pins.inc's kick injects too
INJECT_DENSITY = 300e-12
KICK_DENSITY = 15e-12
# lags of the fit, where the growth is still linear: past a few tens of ns the bias nodes'
# slow frequency modulation would add to it
LAG_LOW, LAG_HIGH = 1e-9, 20e-9
LEAST_CYCLES_PER_LAG = 10


# crossings and timing error

def rising_crossings(time, value):
    """Rising zero crossings, each from a cubic through the four samples around it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 8:
        raise MeasureError("the record is too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the record's time does not rise")
    # ngspice writes a breakpoint twice at the same time; the later sample stands
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < len(time))]
    found = []
    for i in index:
        t0 = time[i]
        poly = np.polyfit(time[i - 1:i + 3] - t0, value[i - 1:i + 3], 3)
        span = time[i + 1] - t0
        x = -value[i] / (value[i + 1] - value[i]) * span
        for _ in range(8):
            slope = np.polyval(np.polyder(poly), x)
            if slope <= 0:
                break
            x = min(max(x - np.polyval(poly, x) / slope, 0.0), span)
        found.append(t0 + x)
    return np.array(found)


def checked_crossings(time, value):
    """Rising crossings of one record, which must hold no missing or extra crossing."""
    crossings = rising_crossings(time, value)
    if len(crossings) < 3:
        raise MeasureError("fewer than three crossings")
    periods = np.diff(crossings)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.2 * median):
        raise MeasureError("a period departs from the median by over 20%: a crossing is missing or extra")
    return crossings


def timing_errors(crossings):
    """Each seed's crossing times less the seeds' mean, scaled by sqrt(N / (N - 1)).

    The seeds share everything but the noise, so the mean holds what is deterministic (the
    bias nodes still settling after start-up, which bends the timing by picoseconds over the
    record) and 1/N of each seed's walk; the scale restores the walk's variance.
    """
    count = len(crossings)
    return (crossings - crossings.mean(axis=0)) * np.sqrt(count / (count - 1))


def growth(crossings, lags):
    """Variance of e[k + m] - e[k] at each lag m (in cycles), over every seed and start."""
    errors = timing_errors(crossings)
    return np.array([np.mean((errors[:, m:] - errors[:, :-m]) ** 2) for m in lags])


def diffusion(records, lag_low=LAG_LOW, lag_high=LAG_HIGH):
    """Phase diffusion constant c (rad^2/s) from seeded records [(time, value)], with its spread.

    The records are runs of one circuit from one start, each with its own seed. The variance
    of the timing error's increments at lags from lag_low to lag_high is fitted as a + s tau,
    where s gives c = w0^2 s and a takes up the crossings' own error. The standard error is
    the jackknife's over the seeds. Returns f0, c, the standard error of c and the slope.
    """
    found = [checked_crossings(time, value) for time, value in records]
    if len(found) < 3:
        raise MeasureError("the mean and the spread need three records or more")
    length = min(len(crossings) for crossings in found)
    crossings = np.array([crossings[:length] for crossings in found])
    period = float(np.mean((crossings[:, -1] - crossings[:, 0]) / (length - 1)))
    lags = np.arange(max(1, int(round(lag_low / period))), int(round(lag_high / period)) + 1)
    if len(lags) < 4:
        raise MeasureError("fewer than four lags to fit")
    if length < LEAST_CYCLES_PER_LAG * lags[-1]:
        raise MeasureError(f"a record holds {length} cycles, fewer than {LEAST_CYCLES_PER_LAG} times the longest lag ({lags[-1]})")
    omega = 2 * np.pi / period
    tau = lags * period

    def constant(rows):
        slope, _ = np.polyfit(tau, growth(rows, lags), 1)
        return omega**2 * slope, slope

    whole, slope = constant(crossings)
    if whole <= 0:
        raise MeasureError("the timing error does not grow with the lag")
    count = len(crossings)
    leave_one = np.array([constant(np.delete(crossings, k, axis=0))[0] for k in range(count)])
    spread = np.sqrt((count - 1) / count * np.sum((leave_one - leave_one.mean()) ** 2))
    return 1 / period, whole, spread, slope


def phase_noise(constant, offset):
    """L(df) = c / (4 pi^2 df^2) for a phase that walks with diffusion constant c."""
    return constant / (4 * np.pi**2 * np.asarray(offset, float) ** 2)


def predicted(point, density, temp, offset=1e6):
    """The model's Leeson form for a white current density across the tank: its 1/df^2 part.

    F = S_i / (4 k T G) with the point's loaded-tank conductance G, so that the model's own
    leeson() is what is tested; its floor, the value far out, is taken off.
    """
    conductance = point["conductance_ms"] * 1e-3
    power = point["p_mw"] * 1e-3
    factor = density / (4 * model.BOLTZMANN * (temp + model.KELVIN) * conductance)
    args = (point["f0_ghz"] * 1e9, point["q"], factor, power, 0.0, temp)
    return model.leeson(offset, *args) - model.leeson(1e30, *args)


# the runs

def spiceinit():
    """ngspice's start-up lines: one thread, and the kit's compiled device models."""
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(f"osdi {path}\n" for path in osdi)


def run_seed(source, folder, point, seed):
    """One seed's run; returns its record after the settling time."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for name in ("cells.spice", "levels.sp", "pins.inc", "openloop.inc"):
        shutil.copy(source / name, folder / name)
    # sign-off's header fixes the seed, and ngspice keeps the first seed it reads
    header, count = re.subn(r"^\.options?\s+seed\s*=\s*\S+", f".option seed={seed}", (source / "header.spice").read_text(), flags=re.M | re.I)
    if count != 1:
        raise MeasureError(f"{source / 'header.spice'}: {count} seed lines, not one")
    (folder / "header.spice").write_text(header)
    shutil.copy(DECK, folder / "diffusion.sp")
    sigma = INJECT_DENSITY / np.sqrt(2 * INJECT_STEP)
    (folder / "params.inc").write_text(
        f".param band={point['code']} vtune={point['vtune']:.6f} vsup=vdd enable_at=1e-09 enable_held=1 inject_sigma={sigma:.6g}\n")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "diffusion.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()]
    if code or bad:
        raise MeasureError(f"seed {seed}: ngspice {'exit ' + str(code) if code else 'error'} {bad[0].strip() if bad else ''}")
    return read_seed(folder, seed)


def read_seed(folder, seed):
    table = read(folder / "diffusion.txt", {"time": float, "tank": float})
    keep = table["time"] >= SETTLE
    if table["time"][-1] < RECORD_END * (1 - 1e-6):
        raise MeasureError(f"seed {seed}: the record ends at {table['time'][-1] * 1e9:.1f} ns")
    return table["time"][keep], table["tank"][keep]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cabo.diffusion")
    parser.add_argument("model_run", type=Path, help="a corner's folder of the model bench")
    parser.add_argument("out", type=Path)
    parser.add_argument("--seeds", type=int, default=6)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fit-only", action="store_true", help="fit the records of an earlier run in OUT again")
    args = parser.parse_args(argv)
    try:
        record = json.loads((args.model_run / "model.json").read_text())
        noise = record["phase_noise"]
        point = noise["points"][noise["worst"]]
        temp = record["temp"]
        source = args.model_run / "tran"
        seeds = range(1, args.seeds + 1)
        if args.fit_only:
            records = [read_seed(args.out / f"seed_{seed}", seed) for seed in seeds]
        else:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                records = list(pool.map(lambda seed: run_seed(source, args.out / f"seed_{seed}", point, seed), seeds))
        f0, constant, spread, slope = diffusion(records)
    except (OSError, KeyError, ValueError, MeasureError) as error:
        print(f"diffusion: {error}", file=sys.stderr)
        return 1
    density = INJECT_DENSITY**2 + KICK_DENSITY**2
    run_1mhz = model.dbc(phase_noise(constant, 1e6))
    low, high = model.dbc(phase_noise(constant - spread, 1e6)), model.dbc(phase_noise(constant + spread, 1e6))
    form = model.dbc(predicted(point, density, temp))
    lines = [
        f"Phase diffusion at {record['corner']}, code {point['code']}, VTUNE {point['vtune']:.3f} V: {args.seeds} seeds of "
        f"{(RECORD_END - SETTLE) * 1e9:.0f} ns, {INJECT_DENSITY * 1e12:.0f} pA/rtHz across the tank",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Oscillation frequency in the run | {f0 / 1e9:.4f} GHz |",
        f"| Timing-error growth, lags {LAG_LOW * 1e9:g} to {LAG_HIGH * 1e9:g} ns, the seeds' mean taken off | {slope * 1e15:.4g} fs^2/ns |",
        f"| Diffusion constant c | {constant:.4g} rad^2/s (standard error {spread:.2g}) |",
        f"| Run: L(1 MHz) = c / (4 pi^2 df^2) | {run_1mhz:.2f} dBc/Hz ({low:.2f} to {high:.2f}) |",
        f"| Model, 2 F k T / P form, same current | {form:.2f} dBc/Hz |",
        f"| Model, 0.5 F k T / P form, same current | {form - model.dbc(4.0):.2f} dBc/Hz |",
        f"| Run less the 2 F k T / P form | {run_1mhz - form:+.2f} dB |",
    ]
    print("\n".join(lines))
    (args.out / "diffusion.json").write_text(json.dumps({
        "corner": record["corner"], "code": point["code"], "vtune": point["vtune"], "seeds": args.seeds,
        "inject_a_per_rthz": INJECT_DENSITY, "f0_hz": f0, "c_rad2_per_s": constant, "c_stderr": spread,
        "run_1mhz_dbc": run_1mhz, "model_1mhz_dbc": form}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
