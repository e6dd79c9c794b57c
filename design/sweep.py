#!/usr/bin/env python3
"""Transfer and output sweeps of sg13_lv NMOS and PMOS, and of the sg13_hv NMOS, at each corner, run in ngspice."""

import os
import subprocess
import sys
from pathlib import Path

CORNERS = {"typ": ("mos_tt", 37), "slow_cold": ("mos_ss", 0), "fast_hot": ("mos_ff", 70)}
DEVICES = {"nmos": ("sg13_lv_nmos", 1), "pmos": ("sg13_lv_pmos", -1), "hvnmos": ("sg13_hv_nmos", 1)}
WIDTH, LENGTH = "5u", "5u"
VDS_SATURATION = 0.6
VGS_OUTPUT = 0.45


def deck(device, section, temp, sweep, out):
    model, sign = DEVICES[device]
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    if sweep == "transfer":
        fixed = f"vd d 0 {sign * VDS_SATURATION}\nvg g 0 0"
        command = f"dc vg 0 {sign * 1.2} {sign * 0.005}"
        column = "v(g)"
    else:
        fixed = f"vd d 0 0\nvg g 0 {sign * VGS_OUTPUT}"
        command = f"dc vd 0 {sign * 1.2} {sign * 0.01}"
        column = "v(d)"
    return f"""* {model} {sweep} sweep
.lib {models}/cornerMOSlv.lib {section}
.lib {models}/cornerMOShv.lib {section}
.temp {temp}
xm d g 0 0 {model} w={WIDTH} l={LENGTH} ng=1 m=1
{fixed}
.control
set wr_singlescale
set wr_vecnames
{command}
wrdata {out} {column} i(vd)
quit
.endc
.end
"""


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    for corner, (section, temp) in CORNERS.items():
        for device in DEVICES:
            for sweep in ("transfer", "output"):
                name = f"{device}_{sweep}_{corner}"
                (folder / f"{name}.sp").write_text(deck(device, section, temp, sweep, f"{name}.csv"))
                print(f"sweep: {name}", flush=True)
                done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                      capture_output=True, text=True, timeout=300)
                if done.returncode != 0 or not (folder / f"{name}.csv").exists():
                    sys.exit(f"sweep: ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "../build/design")
