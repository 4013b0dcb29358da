"""Tables of a bench run for the make targets: python3 -m cabo.report openloop RUN BAND.

Reads what the benches left in the run folder (post.log figures, the decks' tables) and prints
one markdown table; any file or figure that is missing is an error.
"""
import re
import sys
from pathlib import Path

from . import loop
from .table import MeasureError, read

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
HEADER = re.compile(r"^\*\s*run at\s+(\w+),\s*([-+0-9.eE]+)\s*V,\s*([-+0-9.eE]+)\s*C\b")
# the openloop bench's .noise run is at code 3, VTUNE 0 (benches/openloop.sp)
NOISE_CODE = 3


def figures(path, strict=True):
    """The 'name = number' lines of a bench log; with `strict`, every other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        value = None
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None:
            if strict:
                raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line[:60]!r}")
            continue
        found[match.group(1)] = value
    return found


def figure(found, name, path):
    if name not in found:
        raise MeasureError(f"{path}: no figure {name}")
    return found[name]


def conditions(folder):
    """Process, supply and temperature of a case, from the header line of its deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    first = deck.read_text().split("\n", 1)[0]
    match = HEADER.match(first)
    if not match:
        raise MeasureError(f"{deck}:1: no '* run at PROCESS, VDD V, TEMP C' header: {first[:60]!r}")
    return match.group(1), float(match.group(2)), float(match.group(3))


def parameter(folder, name):
    """The last value a case's deck gives a .param, which is the case's own setting."""
    deck = Path(folder) / "run.sp"
    found = None
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if key.lower() == name:
                    found = value
    if found is None:
        raise MeasureError(f"{deck}: no .param {name}")
    try:
        return float(found)
    except ValueError:
        raise MeasureError(f"{deck}: .param {name}={found} is not a number") from None


def cases(folder):
    """Case folders of one bench, the plain corners first."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    found = sorted((path for path in folder.iterdir() if path.is_dir()), key=lambda path: ("_" in path.name, path.name))
    if not found:
        raise MeasureError(f"{folder}: no cases")
    return found


def _resonance(path):
    sweep = read(path, {"frequency": float, "loop": complex})
    return loop.resonance(sweep["frequency"], sweep["loop"])


def openloop_row(folder, code):
    """Zero-phase frequencies at VTUNE 0, VDD/2 and VDD in GHz, least loop gain in dB (of the
    two tune ends) and least loaded Q of one code, for one case of the openloop bench."""
    post = folder / "post.log"
    found = figures(post)
    ends = [_resonance(folder / f"loop_{code}_{tune}.txt")[0] / 1e9 for tune in (0, 1)]
    # the tune ends from the tables must be the bench's own figures, or the tables are stale
    printed = (figure(found, f"band{code}_low_ghz", post), figure(found, f"band{code}_high_ghz", post))
    if any(abs(mine - theirs) > 1e-4 * theirs for mine, theirs in zip(sorted(ends), printed)):
        raise MeasureError(f"{folder}: loop_{code}_*.txt give {sorted(ends)} GHz, post.log {list(printed)}")
    middle = _resonance(folder / f"loop_{code}_0.5.txt")[0] / 1e9
    return {
        "low": ends[0], "middle": middle, "high": ends[1],
        "gain": figure(found, f"band{code}_gain_db", post),
        "q": figure(found, f"band{code}_q", post),
    }


def openloop(run, code):
    """Markdown table of one band code's open-loop figures, a row per case."""
    if code not in range(8):
        raise MeasureError(f"band code {code} is not 0 to 7")
    lines = [
        f"Open-loop figures of band code {code}, {Path(run)}",
        "",
        "| Case | VDD (V) | Temp (C) | f0, VTUNE 0 (GHz) | f0, VDD/2 (GHz) | f0, VDD (GHz) | Loop gain (dB) | Loaded Q |",
        "|---|---|---|---|---|---|---|---|",
    ]
    noise = []
    for folder in cases(Path(run) / "spec" / "openloop"):
        _, vdd, temp = conditions(folder)
        row = openloop_row(folder, code)
        lines.append(f"| {folder.name} | {vdd:g} | {temp:g} | {row['low']:.4f} | {row['middle']:.4f} | "
                     f"{row['high']:.4f} | {row['gain']:.2f} | {row['q']:.2f} |")
        # ngspice's print of the .noise run, among the other lines of its log
        noise.append(f"{folder.name} {figure(figures(folder / 'run.log', strict=False), 'tank_noise_pa', folder / 'run.log'):.1f}")
    lines += ["", "Loop gain and Q are the lesser of the two tune ends."]
    lines.append(f"Tank noise current, code {NOISE_CODE}, VTUNE 0, 5.5 GHz (pA/rtHz): {', '.join(noise)}.")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "openloop" or not argv[2].isdigit():
        print("usage: python3 -m cabo.report openloop RUN BAND", file=sys.stderr)
        return 2
    try:
        print(openloop(argv[1], int(argv[2])))
    except MeasureError as error:
        print(f"openloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
