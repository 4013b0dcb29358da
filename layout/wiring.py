"""Inductance and resistance of the core's RF wiring, which the capacitance-only extraction misses.

python3 layout/wiring.py prints the estimate of every RF current loop as drawn by
layout/cabo_core.tcl. Inductance is Grover's for straight bars, resistance the kit's sheet and
cut resistances at typical (libs.tech/magic/ihp-sg13g2-extract.tech). Lengths are in um.

python3 layout/wiring.py rerun FOLDER copies every case of a `signoff sim` run folder, puts the
estimates that no bench simulates in front of the extracted core's devices in its cells.spice,
runs ngspice and the bench's post step again, and prints each figure before and after. A
model bench corner is run again whole, with the estimates in the cells of all its block runs.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cabo.table import read  # noqa: E402

# sheet resistance (ohm a square) and thickness (um)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0, "TopMetal2": 3.0}
# ohm a cut
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}


def self_nh(length, width, thickness):
    """Self inductance of a straight rectangular bar (Grover, eq. 7.22 with the 0.2235 term)."""
    if min(length, width, thickness) <= 0:
        raise ValueError("a bar needs a positive length, width and thickness")
    perimeter = width + thickness
    return 0.2e-3 * length * (math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


def mutual_nh(length, distance):
    """Mutual inductance of two parallel bars of equal length, centres `distance` apart."""
    if length <= 0 or distance <= 0:
        raise ValueError("parallel bars need a positive length and distance")
    ratio = length / distance
    return 0.2e-3 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def pair_nh(length, width, thickness, distance):
    """Differential inductance of a pair of equal bars carrying opposite currents: 2 (L - M)."""
    return 2 * (self_nh(length, width, thickness) - mutual_nh(length, distance))


def coupling(length, width, thickness, distance):
    """Coupling factor k = M / L of a pair of equal bars."""
    return mutual_nh(length, distance) / self_nh(length, width, thickness)


def bar_ohm(layer, length, width):
    """Resistance of a bar along its length."""
    if length < 0 or width <= 0:
        raise ValueError("a bar needs a length and a positive width")
    return SHEET[layer] * length / width


def cuts_ohm(via, count):
    """Resistance of `count` cuts in parallel."""
    if count < 1:
        raise ValueError("a via stack needs at least one cut")
    return CUT[via] / count


def table(loops):
    """Markdown rows of loops given as (name, resistance in ohm a side, inductance in nH)."""
    rows = ["| Loop | R a side (ohm) | L a side, differential (nH) |", "|---|---|---|"]
    for name, resistance, inductance in loops:
        rows.append(f"| {name} | {resistance:.3f} | {inductance:.4f} |")
    return "\n".join(rows)


# Varactor feed, TopMetal2, one side: (length, width, centre distance to the other side's bar).
# From the top edge beside CT down to the wide part below the bank's straps (3.2 um, x = 3.0
# to 6.2, 91 um to where the two parts overlap), the wide part down to channel B (8 um,
# x = 6 to 14, 64.5 um), then the varactor's own tank bus (3 um at x = 21.7) to its middle
# segment. The jog in channel B, 9 um tall and 11.7 um from the wide part's centre to the
# bus, runs outward on each side and couples little.
FEED = [(91.0, 3.2, 9.2), (64.5, 8.0, 20.0), (52.0, 3.0, 43.4)]
FEED_JOG = (11.7, 9.0)


def varactor_feed():
    """Self inductance a side (nH), coupling factor and resistance a side (ohm) of the varactor's
    feed, which spice/cabo.sp puts between TP, TN and TVP, TVN."""
    thickness = THICKNESS["TopMetal2"]
    inductance = sum(self_nh(length, width, thickness) for length, width, _ in FEED) + self_nh(*FEED_JOG, thickness)
    mutual = sum(mutual_nh(length, distance) for length, _, distance in FEED)
    resistance = sum(bar_ohm("TopMetal2", length, width) for length, width, _ in FEED) + bar_ohm("TopMetal2", *FEED_JOG)
    return inductance, mutual / inductance, resistance


def spread_ohm(layer, feed, length, height):
    """A bar fed uniformly along `length` and tapped at one end, `feed` um beyond it: the
    uniform part counts a third of its length."""
    return bar_ohm(layer, feed + length / 3.0, height)


def drawn_loops():
    """The loops of the core as drawn, each (name, ohm a side, nH a side in the differential
    mode), from the geometry of layout/cabo_core.tcl (side N; side P is its mirror)."""
    top1, top2 = THICKNESS["TopMetal1"], THICKNESS["TopMetal2"]
    feed_l, feed_k, feed_r = varactor_feed()
    # tail sources: each of the two 50-finger devices' source bar, Metal3 and Metal4 with
    # via3 all along (44 um, 3.7 um tall), runs 8 um on to the ET plate. The plate, Metal4
    # 28 um wide, carries the upper device's half 14 um to the lower one, both halves
    # 43.5 um on with Metal3 beneath it, then 24 um alone to the switch's drain bar (30.8 um,
    # 4.1 um tall, Metal4 over the part beyond 13.5 um from the axis), fed along its length.
    tail_bar = spread_ohm("Metal3", 8.0, 44.0, 3.7) / 2 / 2
    et_plate = (bar_ohm("Metal4", 14.0, 28.0) / 2 + bar_ohm("Metal4", 43.5, 28.0) / 2
                + bar_ohm("Metal4", 24.0, 28.0))
    et_cuts = 2 * cuts_ohm("Via3", 540)
    switch_bar = spread_ohm("Metal3", 0.0, 30.8, 4.1) / 2
    return [
        # 12 um TopMetal2 bar from the bank's strap's centre (x = 14.6) to C1's (x = 40.1),
        # then 196 TopVia2 onto its plate
        ("TP bar, port to C1", bar_ohm("TopMetal2", 25.5, 12) + cuts_ohm("TopVia2", 196), self_nh(25.5, 12, top2)),
        # TopMetal2 12.8 um wide (x = 8.2 to 21) over the upper four rows, 9.8 um below, plus
        # the bank capacitors' TopVia2 (10 to 15 a unit) shared by the seven units
        ("bank strap, port to middle row", bar_ohm("TopMetal2", 44.8, 12.8) + cuts_ohm("TopVia2", 12) / 7,
         pair_nh(44.8, 12.8, top2, 29.2) / 2),
        ("bank strap, port to bottom row", bar_ohm("TopMetal2", 49.7, 12.8) + bar_ohm("TopMetal2", 32.9, 9.8),
         (pair_nh(49.7, 12.8, top2, 29.2) + pair_nh(32.9, 9.8, top2, 32.2)) / 2),
        ("varactor feed (simulated)", feed_r, feed_l * (1 - feed_k)),
        # upper heads: 30 via1 (the device's own) and 60 via2 and via3 on each of 32 heads,
        # then the Metal2 to Metal4 plane over the npns; the planes' own spreading is taken
        # as a few mohm in this row and the next two
        ("emitters to resistor, EQ side", cuts_ohm("Via1", 30 * 32) + 2 * cuts_ohm("Via2", 60 * 32) + 0.005, 0.0),
        # lower heads: 30 via1 and 60 via2 to via4 a head, then the Metal5 and TopMetal1
        # planes (2686 TopVia1) across to C2's top plate
        ("resistor to C2 and C1, EM side", cuts_ohm("Via1", 30 * 32) + 3 * cuts_ohm("Via2", 60 * 32)
         + cuts_ohm("TopVia1", 2686) + 0.015, 0.0),
        # Metal5 and TopMetal1 planes down to the tails, 3393 TopVia1, 1288 via3 and via4 and
        # 468 via2 onto the drain stripes, whose single column of via2 each and the devices'
        # own via1 bring it to 0.07 by the layout's count
        ("EM plane to the tail drains", 0.07, 0.0),
        # Metal5 28.9 um tall and TopMetal1 12.8 to 27.2 um tall in parallel, 43.6 um from
        # C2's centre to the axis, 3908 TopVia1 between them
        ("C2 return to the axis", 1 / (1 / bar_ohm("Metal5", 43.6, 28.9)
                                       + 1 / (bar_ohm("TopMetal1", 27.6, 27.2) + bar_ohm("TopMetal1", 16.0, 12.8))),
         self_nh(43.6, 28.9, top1)),
        ("tail sources to the switch drain", tail_bar + et_plate + et_cuts + switch_bar, 0.0),
        # the switch's source bar straight up 8.8 um to the VSS rail over its 30.8 um
        ("switch sources to VSS", bar_ohm("Metal3", 8.8, 30.8) + cuts_ohm("Via2", 300), 0.0),
        # Metal1 and Metal2 collector bus (0.14), the top edge's stack (0.05), the 29 um
        # TopMetal2 riser and arm to the spine on its own side (0.037), the last by a
        # finite-difference solution of the drawn shapes
        ("collectors to the VDD spine", 0.14 + 0.05 + 0.037, 0.0),
    ]


def unmodelled():
    """The estimates that no bench simulates, as insert() takes them: every loop of
    drawn_loops() but the varactor's feed, which spice/cabo.sp simulates, and the bank's strap
    taken to its middle row."""
    loops = {name: (resistance, inductance) for name, resistance, inductance in drawn_loops()}
    bank = loops["bank strap, port to middle row"]
    cap, nmos = "cap_cmim", "sg13_lv_nmos"
    return [
        ("bankp", (cap, ["TP", "xbank_.*"]), "TP", *bank),
        ("bankn", (cap, ["TN", "xbank_.*"]), "TN", *bank),
        ("c1p", (cap, ["TP", "EMP"]), "TP", *loops["TP bar, port to C1"]),
        ("c1n", (cap, ["TN", "EMN"]), "TN", *loops["TP bar, port to C1"]),
        ("eqp", ("rppd", ["xpair_eqp", "EMP", "VSS"]), "xpair_eqp", *loops["emitters to resistor, EQ side"]),
        ("eqn", ("rppd", ["xpair_eqn", "EMN", "VSS"]), "xpair_eqn", *loops["emitters to resistor, EQ side"]),
        ("emp", ("rppd", ["xpair_eqp.*", "EMP", "VSS"]), "EMP", *loops["resistor to C2 and C1, EM side"]),
        ("emn", ("rppd", ["xpair_eqn.*", "EMN", "VSS"]), "EMN", *loops["resistor to C2 and C1, EM side"]),
        ("drainp", (nmos, ["EMP", "vbt", "xpair_etp", "VSS"]), "EMP", *loops["EM plane to the tail drains"]),
        ("drainn", (nmos, ["xpair_etn", "vbt", "EMN", "VSS"]), "EMN", *loops["EM plane to the tail drains"]),
        ("c2p", (cap, ["EMP", "VSS"]), "VSS", *loops["C2 return to the axis"]),
        ("c2n", (cap, ["EMN", "VSS"]), "VSS", *loops["C2 return to the axis"]),
        ("tailp", (nmos, ["EMP.*", "vbt", "xpair_etp", "VSS"]), "xpair_etp", *loops["tail sources to the switch drain"]),
        ("tailn", (nmos, ["xpair_etn", "vbt", "EMN.*", "VSS"]), "xpair_etn", *loops["tail sources to the switch drain"]),
        ("switchp", (nmos, ["VSS", "ENABLE", "xpair_etp", "VSS"]), "VSS", *loops["switch sources to VSS"]),
        ("switchn", (nmos, ["xpair_etn", "ENABLE", "VSS", "VSS"]), "VSS", *loops["switch sources to VSS"]),
        ("collp", ("npn13g2", ["VDD", "BP", "xpair_eqp", "VSS"]), "VDD", *loops["collectors to the VDD spine"]),
        ("colln", ("npn13g2", ["VDD", "BN", "xpair_eqn", "VSS"]), "VDD", *loops["collectors to the VDD spine"]),
    ]


def split_terminal(lines, device, old, new):
    """Move terminal `old` of every device line matching `device` (model and node patterns)
    to net `new`; returns the count moved."""
    model, nodes = device
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 4 or not line.startswith("X") or model not in words:
            continue
        terminals = words[1:words.index(model)]
        if len(terminals) != len(nodes) or not all(re.fullmatch(pattern, net) for pattern, net in zip(nodes, terminals)):
            continue
        if old not in terminals:
            continue
        words[1 + terminals.index(old)] = new
        lines[index] = " ".join(words)
        moved += 1
    return moved


def insert(cells, estimates):
    """The cells.spice text with each estimate, (name, device, old net, resistance, inductance),
    put between `old` and the matched devices' terminal. Fails when a pattern matches nothing."""
    lines = cells.split("\n")
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt cabo_core ")), None)
    end = next((i for i, line in enumerate(lines) if start is not None and i > start and line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise ValueError("no cabo_core subcircuit in the cells")
    body = lines[start + 1:end]
    added = []
    for name, device, old, resistance, inductance in estimates:
        new = f"{old}_{name}"
        if split_terminal(body, device, old, new) == 0:
            raise ValueError(f"{name}: no device {device} on {old}")
        middle = f"{new}_r" if inductance > 0 else old
        added.append(f"rwire_{name} {middle} {new} {resistance:.6g}")
        if inductance > 0:
            added.append(f"lwire_{name} {old} {middle} {inductance * 1e-9:.6g}")
    return "\n".join(lines[:start + 1] + body + ["* estimated wiring (layout/wiring.py)"] + added + lines[end:])


def figures(text):
    """The 'name = number' lines of a post step's output."""
    found = {}
    for line in text.split("\n"):
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def strongest_tone_dbc(time, value, window=16e-9):
    """The strongest spectral line apart from the fundamental and its harmonics, in dB against
    the fundamental, over the last `window` of a transient; a second mode shows up here."""
    time, value = np.asarray(time), np.asarray(value)
    if time[-1] - time[0] < window:
        raise ValueError("the transient is shorter than the window")
    step = np.median(np.diff(time))
    grid = np.arange(time[-1] - window, time[-1], step)
    sampled = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft((sampled - sampled.mean()) * np.hanning(len(grid))))
    freq = np.fft.rfftfreq(len(grid), step)
    carrier = np.argmax(spectrum)
    keep = np.ones(len(freq), bool)
    for harmonic in range(1, int(freq[-1] / freq[carrier]) + 1):
        keep &= np.abs(freq - harmonic * freq[carrier]) > 0.3e9
    keep &= freq > 0.5e9
    return 20 * np.log10(spectrum[keep].max() / spectrum[carrier])


def rerun_case(case, root):
    """One case of a run folder again, with the estimates in: its figures before and after."""
    bench = case.parent.name
    wired = case.parent.parent.parent / "wired" / bench / case.name
    shutil.rmtree(wired, ignore_errors=True)
    shutil.copytree(case, wired)
    # With the estimates in front of the current-source buffer, ngspice finds some of the
    # open-loop bench's operating points only with more Newton steps and the tighter tolerance
    # that the model bench's driven runs use. Its fallback, a transient operating point, left
    # the closed fixture's 10 uH ringing (a 4.4% closure residual at ss, -40 C).
    cells = insert((case / "cells.spice").read_text(), unmodelled())
    (wired / "cells.spice").write_text(".option itl1=1000 reltol=1e-4\n" + cells)
    vdd = re.search(r"^\.param vdd=(\S+)", (case / "run.sp").read_text(), re.M)[1]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(case.parent.parent.parent / "spice"), PDK="ihp-sg13g2")
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=wired, env=environment, capture_output=True, text=True)
    (wired / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise RuntimeError(f"{wired}: ngspice exited {simulation.returncode}")
    # ngspice exits 0 after a failed analysis too, so the log is read for one, and for an
    # operating point that fell back to a transient one, which need not be the DC state
    failed = re.search(r"(?im)^\s*(error|fatal)\b.*$|timestep too small|simulation\(s\) aborted|transient op started",
                       simulation.stdout + simulation.stderr)
    if failed:
        raise RuntimeError(f"{wired}: ngspice reported {failed[0].strip()!r}")
    results = []
    for folder in (case, wired):
        post = subprocess.run([sys.executable, "-m", "cabo.post", bench], cwd=root, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd))
        if post.returncode != 0:
            raise RuntimeError(f"{folder}: post step failed: {post.stderr.strip()}")
        found = figures(post.stdout)
        if bench == "tran":
            settled = read(folder / "settled.txt", {"time": float, "v(outp)": float, "v(outn)": float})
            found["second_tone_dbc"] = strongest_tone_dbc(settled["time"], settled["v(outp)"] - settled["v(outn)"])
        results.append(found)
    return results


def rerun_model(case, workers):
    """One corner of the model bench again, with the estimates in the cells its block runs
    simulate: its figures before and after."""
    from cabo import modelbench
    wired = case.parent.parent.parent / "wired" / "model" / case.name
    shutil.rmtree(wired, ignore_errors=True)
    wired.mkdir(parents=True)
    header = (case / "header.spice").read_text()
    cells = insert((case / "cells.spice").read_text(), unmodelled())
    record = json.loads((case / "model.json").read_text())
    os.environ["SPICE_USERINIT_DIR"] = str(case.parent.parent.parent / "spice")
    after = modelbench.bench(wired, header, cells, record["corner"], record["vdd"], record["temp"], workers)
    return figures((case / "command.log").read_text()), after


def rerun(folder, workers):
    """Every case of a run folder with the estimates in; prints a table of figures that moved."""
    folder = Path(folder).resolve()
    cases = sorted(path.parent for path in folder.glob("spec/*/*/run.sp"))
    models = sorted(path.parent for path in folder.glob("spec/model/*/model.json"))
    if not cases and not models:
        raise RuntimeError(f"{folder}: no cases to run")
    root = Path(__file__).resolve().parent.parent
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda case: rerun_case(case, root), cases))
    # the model bench runs its own simulations in parallel, so its corners go one at a time
    cases += models
    results += [rerun_model(case, workers) for case in models]
    print("| Bench | Case | Figure | Extracted | With the estimates | Change |")
    print("|---|---|---|---|---|---|")
    for case, (before, after) in zip(cases, results):
        for name, value in before.items():
            if name not in after:
                raise RuntimeError(f"{case}: {name} is missing with the estimates in")
            print(f"| {case.parent.name} | {case.name} | {name} | {value:.6g} | {after[name]:.6g} | {after[name] - value:+.4g} |")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["rerun"] and len(argv) in (2, 3):
        rerun(argv[1], int(argv[2]) if len(argv) == 3 else 4)
        return 0
    if argv:
        print("usage: python3 layout/wiring.py [rerun FOLDER [WORKERS]]", file=sys.stderr)
        return 2
    print(table(drawn_loops()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
