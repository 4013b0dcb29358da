"""Merge the fingers of each extracted MOS back into one device, and ground the smallest
coupling capacitors: python layout/merge_fingers.py MAGIC.spice MERGED.spice

Magic writes every finger as a device of its own. The kit's model then adds a finger's edge
effects to each, up to 20% more gate capacitance, and the PSP evaluations make the benches
ten times slower. Fingers that share gate, bulk, length and source/drain nets become one
device with ng fingers (so do parallel devices, such as the units of one bank bit, which
then share one mismatch draw), the summed width, and the summed junction areas and perimeters
that Magic measured (the model takes given areas as they are). Every other line, the
larger parasitic capacitors among them, is copied unchanged.

Magic's coupling capacitors under 1 fF (about two thirds of them, 2.4% of the capacitance on
the core) slowed a transient of the whole VCO ten times. Each is moved to ground at both of
its ends, and each net's grounded share is written as one capacitor to VSS, so that every
net keeps its total capacitance.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"": 1.0, "p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}
SMALL = 1e-15
GROUND = "VSS"


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([punfm]?)", text)
    if not m:
        raise ValueError(f"unreadable value {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)]


def merge(lines):
    out, groups, order, grounded = [], {}, [], {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4 and value(words[3]) < SMALL:
            for net in words[1:3]:
                if net != GROUND:
                    grounded[net] = grounded.get(net, 0.0) + value(words[3])
            continue
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS):
            out.append(line)
            continue
        name, d, g, s, b, model = words[:6]
        params = dict(w.split("=", 1) for w in words[6:])
        if params.get("ng", "1") != "1" or "m" in params:
            raise ValueError(f"finger device expected: {line.strip()}")
        key = (model, params["l"], g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "n": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        grp = groups[key]
        # a finger with its drain on the group's source side swaps its areas too
        flip = d != grp["d"]
        grp["n"] += 1
        grp["w"] += value(params["w"])
        for mine, theirs in (("ad", "as"), ("pd", "ps")):
            grp[mine] += value(params[theirs if flip else mine])
            grp[theirs] += value(params[mine if flip else theirs])
    for i, item in enumerate(out):
        if isinstance(item, tuple):
            grp = groups[item]
            out[i] = (f"{grp['name']} {grp['d']} {item[2]} {grp['s']} {item[3]} {item[0]} "
                      f"w={grp['w']:.6g} l={item[1]} ng={grp['n']} ad={grp['ad']:.6g} "
                      f"as={grp['as']:.6g} pd={grp['pd']:.6g} ps={grp['ps']:.6g} pre_layout=0\n")
    ends = max(i for i, item in enumerate(out) if item.startswith(".ends"))
    out[ends:ends] = [f"Cgnd{i} {net} {GROUND} {c:.6g}\n" for i, (net, c) in enumerate(sorted(grounded.items()))]
    return out, len(order)


def main(src, dst):
    with open(src) as f:
        lines = f.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"{src}: no subcircuit")
    out, devices = merge(lines)
    with open(dst, "w") as f:
        f.write(f"* merged by layout/merge_fingers.py from {src}\n")
        f.writelines(out)
    print(f"{dst}: {devices} MOS devices")


if __name__ == "__main__":
    main(*sys.argv[1:3])
