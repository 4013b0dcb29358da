"""Settling of the varactor's bias from IREF's start: python3 -m cabo.settle [CORNER ...].

A transient of the schematic cells of the bias, the varactor and the bank (code 7, VTUNE
0.79 V, the tank at the centre tap's level) from a step of IREF at 10 us. Prints, after the
step, when VREF and VB4 come within 16 mV of their final values and when the frequency comes
within 10 MHz of its final value, the frequency error being each tap's and VREF's DC
sensitivity at tt, code 7 (model bench) times its distance from its final value. Needs
`make netlists`; runs in build/runs/settle/CORNER. Corners are those of the locked limits.
"""
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
STEP = 10e-6
# MHz/V at tt, code 7, VTUNE 0.79 V (model bench, build/runs/model1)
SENSITIVITY = {"vb4": 424, "vb3": 214, "vb2": 147, "vb1": 114, "vref": 38}
NODES = {"vref": "v(vref)", "vb1": "v(xv.vb1)", "vb2": "v(xv.vb2)", "vb3": "v(xv.vb3)", "vb4": "v(xv.vb4)"}

DECK = """* bias, varactor and bank from an IREF step
.include header.spice
.include {xschem}/cabo_bias.spice
.include {xschem}/cabo_varactor.spice
.include {xschem}/cabo_bank.spice
.include {xschem}/cabo_buffer.spice
vdd vdd 0 {{vdd}}
iref vdd iref pwl(0 0 {step} 0 {step_end} 50u)
rref vdd iref 10meg
x1 vdd 0 iref vbt vref vbb itap cabo_bias
xt1 dt1 vbt 0 0 sg13_lv_nmos w=1000u l=0.5u ng=100
xt2 dt2 vbt 0 0 sg13_lv_nmos w=1000u l=0.5u ng=100
vdt1 dt1 0 0.12
vdt2 dt2 0 0.12
vtap itap 0 0.6
ren vdd en 200
vin in0 0 0.15
rin in0 inp 10
x2 vdd 0 inp inp vbb en outp outn cabo_buffer
rlp outp 0 50
rln outn 0 50
vct ct 0 0.95
ltp ct tp 1n
ltn ct tn 1n
vtune vtune 0 0.79
xv tp tn vtune vref 0 cabo_varactor
xb tp tn vdd vdd vdd vref vdd 0 cabo_bank
.control
option method=gear reltol=1e-4
save {saved}
tran 1u 3m 0 2u uic
wrdata settle.txt {saved}
.endc
.end
"""


def header(corner):
    models = PDK / "models"
    process = corner["process"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run(corner):
    where = ROOT / "build" / "runs" / "settle" / corner["name"]
    where.mkdir(parents=True, exist_ok=True)
    (where / "header.spice").write_text(header(corner))
    (where / "settle.sp").write_text(DECK.format(xschem=ROOT / "build" / "xschem", step=STEP, step_end=STEP + 0.1e-6,
                                                 saved=" ".join(NODES.values())))
    (where / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {PDK}/osdi/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    with open(where / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(where)}).returncode
    if code:
        sys.exit(f"{corner['name']}: ngspice exit {code}, see {where / 'run.log'}")
    table = np.loadtxt(where / "settle.txt", skiprows=1)
    time, values = table[:, 0], dict(zip(NODES, table[:, 1::2].T))
    error = {node: values[node] - values[node][-1] for node in NODES}
    freq = sum(SENSITIVITY[node] * error[node] for node in NODES)

    def settled(excess, limit):
        outside = np.nonzero(np.abs(excess) > limit)[0]
        return (time[outside[-1] + 1] - STEP) * 1e6 if len(outside) else 0.0

    print(f"{corner['name']}: vref_16mv_us = {settled(error['vref'], 0.016):.1f}, "
          f"vb4_16mv_us = {settled(error['vb4'], 0.016):.1f}, freq_10mhz_us = {settled(freq, 10):.1f}")


def main(names):
    corners = {c["name"]: c for c in tomllib.loads((ROOT / "signoff" / "cabo.limits.toml").read_text())["corner"]}
    for name in names or ["tt", "ss_cold", "ff_hot"]:
        run(corners[name])


if __name__ == "__main__":
    main(sys.argv[1:])
