"""In-phase open loop against the drive on VTUNE: python3 -m cabo.cmtune RUN_FOLDER [OUT].

RUN_FOLDER is one corner's folder of an openloop run (it holds run.sp with every include
inlined). The deck's in-phase runs are repeated at every code, tune low and high, with VTUNE
driven through the bench's 100 ohm, through nothing (a loop filter whose capacitor shorts the
pin at RF) and through 100 ohm and 5 nH (a long wire to it), and the largest in-phase gain at
zero phase is printed for each. It shows that the varactor's gates keep their common-mode
damping whatever drives the pin.
"""
import os
import subprocess
import sys
from pathlib import Path

from .post import CODES, _common_mode
from .table import read

DRIVES = {"bench": ("100", "1f"), "short": ("1m", "1f"), "wire": ("100", "5n")}


def main(run, out):
    out.mkdir(parents=True, exist_ok=True)
    deck = (run / "run.sp").read_text()
    head = deck[:deck.index(".control")].replace(".include cells.spice", f".include {(run / 'cells.spice').resolve()}")
    head = head.replace("rvtune vtune_src vtune 100", "rvtune vtune_src vtune_l {rvt}\nlvtune vtune_l vtune {lvt}")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save v(x1.tp) v(x1.tn) v(x1.emp) v(x1.emn)",
               "alterparam drive_n=0.5"]
    for name, (r, l) in DRIVES.items():
        control += [f"alterparam rvt={r}", f"alterparam lvt={l}"]
        for code in CODES:
            for tune in (0, 1):
                control += [f"alterparam code={code}", f"alterparam tune_high={tune}", "reset",
                            "ac dec 40 10meg 20g",
                            "let loop = v(x1.tp) - v(x1.emp) + v(x1.tn) - v(x1.emn)",
                            f"wrdata common_{name}_{code}_{tune}.txt loop", "destroy all"]
    text = head.replace(".param code=0", ".param rvt=100 lvt=1f\n.param code=0") + "\n".join(control) + "\n.endc\n.end\n"
    (out / "cm.sp").write_text(text)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    log = out / "cm.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", "cm.sp"], cwd=out, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(out.resolve())}).returncode
    if code:
        sys.exit(f"ngspice exit {code}, see {log}")
    for name in DRIVES:
        gains = {(code, tune): _common_mode(read(out / f"common_{name}_{code}_{tune}.txt", {"frequency": float, "loop": complex}))
                 for code in CODES for tune in (0, 1)}
        worst = max(gains, key=gains.get)
        print(f"cm_gain_max_db_{name} = {gains[worst]:.2f}  (code {worst[0]}, tune {'high' if worst[1] else 'low'})")


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]) if len(sys.argv) > 2 else Path(sys.argv[1]) / "cm")
