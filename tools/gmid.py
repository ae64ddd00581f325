#!/usr/bin/env python3
"""gm/ID tables of the sg13_lv devices, simulated with the kit's models at one corner."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]
WIDTH_UM = 2.0
VDS = 0.6
STEP = 0.005
GM_ID_POINTS = [6, 8, 10, 12, 14, 16, 18, 20]
MODELS = "/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt": ("mos_tt", 27), "ss": ("mos_ss", 27), "ff": ("mos_ff", 27)}


def deck(device, length_um, section, temp):
    sign = -1 if device == "pmos" else 1
    pdk = os.environ["PDK_ROOT"]
    return f"""gm/ID sweep {device} L={length_um}u
.lib {pdk}{MODELS}/cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {sign * VDS}
vd2 d2 0 {sign * (VDS + 0.05)}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1
xm2 d2 g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1
.control
set num_threads=1
dc vg 0 {sign * 1.2} {sign * STEP}
let id1 = abs(vd#branch)
let id2 = abs(vd2#branch)
wrdata sweep.txt id1 id2
.endc
.end
"""


def sweep(folder, device, length_um, section, temp):
    (folder / "sweep.sp").write_text(deck(device, length_um, section, temp))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment, check=True, capture_output=True)
    data = np.loadtxt(folder / "sweep.txt")
    vgs = np.abs(data[:, 0])
    current, current_up = data[:, 1], data[:, 3]
    gm = np.gradient(current, vgs)
    gds = (current_up - current) / 0.05
    return vgs, current, gm, gds


def threshold(vgs, current, length_um):
    # Constant-current threshold at 100 nA per square
    target = 100e-9 * WIDTH_UM / length_um
    return float(np.interp(target, current, vgs))


def table(device, section, temp, folder):
    rows = []
    for length_um in LENGTHS_UM:
        vgs, current, gm, gds = sweep(folder, device, length_um, section, temp)
        useful = current > 1e-12
        gm_id = gm[useful] / current[useful]
        vth = threshold(vgs, current, length_um)
        for target in GM_ID_POINTS:
            above = np.nonzero(gm_id <= target)[0]
            if not len(above):
                continue
            index = np.nonzero(useful)[0][above[0]]
            rows.append((length_um, target, current[index] / WIDTH_UM * 1e6, gm[index] / gds[index], vgs[index], vth))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", default="build/gmid")
    arguments = parser.parse_args()
    section, temp = CORNERS[arguments.corner]
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    for device in ("nmos", "pmos"):
        rows = table(device, section, temp, folder)
        with open(folder / f"{device}_{arguments.corner}.csv", "w") as csv:
            csv.write("l_um,gm_id,id_per_w_ua_um,gm_gds,vgs_v,vth_v\n")
            for row in rows:
                csv.write(",".join(f"{value:.4g}" for value in row) + "\n")
        print(f"\n{device} at {arguments.corner}, VDS {VDS} V")
        print(f"{'L um':>6} {'gm/ID':>6} {'ID/W uA/um':>11} {'gm/gds':>7} {'VGS V':>6} {'Vth V':>6}")
        for length_um, gm_id, density, intrinsic, vgs, vth in rows:
            print(f"{length_um:6.2f} {gm_id:6.0f} {density:11.3f} {intrinsic:7.1f} {vgs:6.3f} {vth:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
