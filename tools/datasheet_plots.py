#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of one `signoff run` of signoff/stage.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.records import RecordError, read_table, read_values  # noqa: E402
from measure.spectrum import sfdr_db  # noqa: E402
from measure.sfdr_post import CYCLES, SAMPLES  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VREF = 0.5
VGS_LEVELS = [0.35 + 0.05 * index for index in range(11)]
FIGURE = (6.4, 3.6)


class PlotError(RuntimeError):
    pass


def folder(runs, bench, corner):
    path = Path(runs) / bench / corner
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# HELD-SAMPLE SPECTRUM

def spectrum(runs, label, out):
    records = {corner: read_values(folder(runs, "sampler", corner) / "held.txt", SAMPLES) for corner in CORNERS}
    worst = min(records, key=lambda corner: sfdr_db(records[corner], CYCLES))
    held = records[worst]
    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    power[0] = 0.0
    relative = 10 * np.log10(np.maximum(power / power[CYCLES], 1e-20))
    frequency = np.arange(len(power)) / SAMPLES * 20.0
    figure, axes = plt.subplots(figsize=FIGURE)
    axes.stem(frequency[1:], relative[1:], bottom=-160, basefmt=" ")
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (MHz), 20 MS/s")
    axes.set_ylabel("dB relative to the tone")
    axes.set_title(f"Held samples at {worst}, SFDR {sfdr_db(held, CYCLES):.1f} dB\n{label}", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out / "plot_spectrum.png")


# RESIDUE

def residue(runs, label, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        table = read_table(folder(runs, "stage", corner) / "conversions.txt", ["vin_v", "dh_v", "dl_v", "residue_v"])
        half = max(table["dh_v"].max(), table["dl_v"].max()) / 2
        d = (table["dh_v"] > half).astype(int) + (table["dl_v"] > half).astype(int) - 1
        order = np.argsort(table["vin_v"])
        vin, value, code = table["vin_v"][order], table["residue_v"][order], d[order]
        error = 1e3 * (value - (2 * vin - code * VREF))
        if corner == "tt":
            for stage_code, colour in ((-1, "tab:blue"), (0, "tab:green"), (1, "tab:red")):
                mask = code == stage_code
                upper.plot(vin[mask], value[mask], "o", ms=3, color=colour, label=f"D = {stage_code:+d}")
        lower.plot(vin, error, ".-", ms=4, lw=0.8, label=corner)
    upper.set_ylabel("residue (V), tt")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhline(1.0, color="k", lw=0.8, ls="--")
    lower.axhline(-1.0, color="k", lw=0.8, ls="--")
    lower.set_xlabel("differential input (V)")
    lower.set_ylabel("error against 2VIN - D VREF (mV)")
    lower.legend(fontsize=8, ncol=4)
    lower.grid(alpha=0.3)
    upper.set_title(f"Residue at the end of the amplify phase\n{label}", fontsize=9)
    save(figure, out / "plot_residue.png")


# SAMPLING-SWITCH VGS

def vgs(runs, label, out):
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        text = (folder(runs, "vgs", corner) / "run.log").read_text()
        values = [float(value) for value in re.findall(r"^vgs_p_k\s*=\s*(\S+)", text, re.MULTILINE)]
        if len(values) != len(VGS_LEVELS):
            raise PlotError(f"vgs at {corner}: {len(values)} levels, not {len(VGS_LEVELS)}")
        spread = 1e3 * (max(values) - min(values))
        axes.plot(VGS_LEVELS, values, "o-", ms=3, label=f"{corner} ({spread:.1f} mV)")
    axes.set_xlabel("input node vinp (V)")
    axes.set_ylabel("VGS at the end of tracking (V)")
    axes.set_title(f"Boosted gate against input, p half\n{label}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "plot_vgs.png")


# LOOP GAIN

def loop(runs, label, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for name, style in (("dm", "-"), ("cm", "--")):
        for corner in CORNERS:
            path = folder(runs, "ota_loop", corner) / f"loop_{name}.txt"
            if not path.is_file():
                raise PlotError(f"no {path}")
            rows = np.loadtxt(path)
            if rows.ndim != 2 or rows.shape[1] != 4:
                raise PlotError(f"{path}: expected four columns")
            gain.semilogx(rows[:, 0], rows[:, 1], style, lw=0.9, label=f"{name} {corner}")
            phase.semilogx(rows[:, 0], rows[:, 3], style, lw=0.9)
    gain.axhline(0, color="k", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 90)
    gain.legend(fontsize=7, ncol=2)
    gain.grid(alpha=0.3)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    gain.set_title(f"Amplify-phase loop, differential (dm) and common mode (cm)\n{label}", fontsize=9)
    save(figure, out / "plot_loop.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/stage/spec", help="the spec folder of the run")
    parser.add_argument("--label", required=True, help="names the run in every title")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    try:
        for plot in (spectrum, residue, vgs, loop):
            plot(arguments.runs, arguments.label, out)
    except (PlotError, RecordError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
