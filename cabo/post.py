"""Figures of the tran, openloop and pushing benches, from the tables their decks write.

Run by the sign-off tool after each deck, in the project's root, with SIGNOFF_DIR set:
python3 -m cabo.post BENCH. Prints 'name = number' lines and exits non-zero on any miss.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import loop, waveform
from .table import MeasureError, read

STOP = 30e-9
WINDOW = 8e-9
EDGE = 1e-9
CODES = range(8)
TUNE_STEPS = ["0", "0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1"]
CLOSURE_NODES = ("tp", "tn", "emp", "emn")


def _emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _differential(table):
    return table["v(outp)"] - table["v(outn)"]


def tran(folder):
    edge = read(folder / "enable_edge.txt", {"time": float, "v(outp)": float, "v(outn)": float})
    columns = {"time": float, "v(outp)": float, "v(outn)": float, "i(vsup)": float, "v(vdd)": float, "vce_pair": float, "vce_buffer": float, "base_over_vdd": float}
    settled = read(folder / "settled.txt", columns)
    time = settled["time"]
    freq = waveform.frequency(time, _differential(settled), STOP, WINDOW)
    sides = [waveform.fundamental(time, settled[name], STOP, WINDOW, freq) for name in ("v(outp)", "v(outn)")]
    final = waveform.settled_amplitude(time, _differential(settled), STOP, WINDOW)
    edge_final = waveform.settled_amplitude(edge["time"], _differential(edge), STOP, WINDOW)
    supply = waveform.mean(time, -settled["i(vsup)"] * settled["v(vdd)"], STOP, WINDOW)
    sweep = read(folder / "loop.txt", {"frequency": float, "loop": complex})
    f_zero, gain, quality = loop.resonance(sweep["frequency"], sweep["loop"])
    _emit({
        "freq_ghz": freq / 1e9,
        "startup_ns": waveform.startup(edge["time"], _differential(edge), EDGE, final) / 1e-9,
        "pout_dbm": min(waveform.dbm(side) for side in sides),
        "vce_peak_v": max(settled["vce_pair"].max(), settled["vce_buffer"].max()),
        "base_peak_v": waveform.peak(time, settled["base_over_vdd"], STOP, WINDOW),
        "power_mw": supply / 1e-3,
        "f_error_pct": 100 * abs(freq - f_zero) / f_zero,
        "zero_phase_ghz": f_zero / 1e9,
        "edge_amplitude_pct": 100 * edge_final / final,
    })


def _sweep(path):
    table = read(path, {"frequency": float, "loop": complex})
    return table["frequency"], table["loop"]


def _common_mode(sweep):
    """Largest in-phase gain at a zero-phase point, or, where the phase never falls through zero,
    the gain where it comes nearest to zero (the loop can only oscillate at zero phase)."""
    crossings = loop.zero_phase(sweep["frequency"], sweep["loop"])
    if crossings:
        return max(gain for _, gain, _ in crossings)
    nearest = np.argmin(np.abs(np.angle(sweep["loop"])))
    return 20 * np.log10(np.abs(sweep["loop"][nearest]))


def openloop(folder):
    cases = {}
    for code in CODES:
        for tune in (0, 1):
            sweep = read(folder / f"loop_{code}_{tune}.txt", {"frequency": float, "loop": complex})
            cases[code, tune] = loop.resonance(sweep["frequency"], sweep["loop"])
    bands = [tuple(sorted(cases[code, tune][0] for tune in (0, 1))) for code in CODES]
    cm_gain = max(_common_mode(read(folder / f"common_{code}.txt", {"frequency": float, "loop": complex})) for code in CODES)
    figures = {
        "f_low_ghz": min(low for low, _ in bands) / 1e9,
        "f_high_ghz": max(high for _, high in bands) / 1e9,
        "overlap_mhz": loop.overlap(bands) / 1e6,
        "gain_min_db": min(gain for _, gain, _ in cases.values()),
        "q_min": min(quality for _, _, quality in cases.values()),
        "cm_gain_max_db": cm_gain,
    }
    tuning = [loop.resonance(*_sweep(folder / f"tune_{fraction}.txt"))[0] for fraction in TUNE_STEPS]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set, so the tune steps have no voltage")
    slopes = np.abs(np.diff(tuning)) / (vdd / 10)
    figures["kvco_max_mhz_per_v"] = slopes.max() / 1e6
    figures["upper_half_mhz_per_v"] = abs(tuning[5] - tuning[10]) / (vdd / 2) / 1e6
    figures["kvco_sign"] = np.sign(tuning[10] - tuning[0])
    closure = read(folder / "closure.txt", {name: complex for node in CLOSURE_NODES for name in (f"v(x3.{node})", f"v({node}_ref)")})
    figures["closure_residual_pct"] = loop.closure_residual([closure[f"v(x3.{node})"] for node in CLOSURE_NODES],
                                                            [closure[f"v({node}_ref)"] for node in CLOSURE_NODES])
    for code, (low, high) in zip(CODES, bands):
        figures[f"band{code}_low_ghz"] = low / 1e9
        figures[f"band{code}_high_ghz"] = high / 1e9
        figures[f"band{code}_gain_db"] = min(cases[code, tune][1] for tune in (0, 1))
        figures[f"band{code}_q"] = min(cases[code, tune][2] for tune in (0, 1))
    _emit(figures)


def pushing(folder):
    freqs = {}
    for supply in ("low", "high"):
        table = read(folder / f"supply_{supply}.txt", {"time": float, "v(outp)": float, "v(outn)": float, "v(vdd)": float})
        freqs[supply] = (waveform.frequency(table["time"], _differential(table), STOP, WINDOW), table["v(vdd)"][-1])
    (f_low, v_low), (f_high, v_high) = freqs["low"], freqs["high"]
    if abs(v_high - v_low) < 0.1:
        raise MeasureError(f"supplies {v_low:.3f} and {v_high:.3f} V are too close to give a slope")
    _emit({
        "pushing_mhz_per_v": abs(f_high - f_low) / abs(v_high - v_low) / 1e6,
        "freq_low_supply_ghz": f_low / 1e9,
        "freq_high_supply_ghz": f_high / 1e9,
    })


def core(folder):
    table = read(folder / "core.txt", {"time": float, "v(outp)": float, "v(outn)": float})
    _emit({"freq_ghz": waveform.frequency(table["time"], _differential(table), STOP, WINDOW) / 1e9})


BENCHES = {"tran": tran, "openloop": openloop, "pushing": pushing, "core": core}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m cabo.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
