import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from model import digital, stage
from model.agreement import PointError, agreement_mv
from model.netlist import NetlistError, mdac_capacitors
from model.params import ParameterError, load, parse
from model.runs import DECKS, ROOT, RunError, read_columns, require, simulate
from model.sndr import sndr_db, terms_db
from model.stage import ModelError

VREF = 0.5
SOURCE_OHM = 25.0
STEP_TIME = 20e-9
WARM_UP = 6
PERIOD_NS = 50.0
STEP_DELAY_NS = 2.0
READ_AFTER_NS = 10.0  # the last residue is read as p2e and p2 fall, just after its period
COMMON_MODE = 0.6

# Three calibration conversions give the offset of charge injection and reference
# kick for each D. The agreement points follow and never include them.
CALIBRATION = (0.0, 0.3, -0.3)
AGREEMENT = (0.495, -0.105, -0.495, 0.15, -0.15, 0.35, 0.105, -0.02)


# SWITCH

def switch_resistance(folder, header, netlist):
    body = (DECKS / "ron.spice").read_text()
    work, figures = simulate("ron", body, folder, header, netlist, includes=["benches/ron_circuit.spice"])
    rows = [row for row in read_columns(work / "ron.txt", 4) if row[0] > 2e-9]
    grid = [0.35 + 0.02 * index for index in range(26)]
    node = [row[1] for row in rows]
    ron = [row[3] for row in rows]
    return {"vin_v": grid, "ron_ohm": [interpolate(node, ron, level) for level in grid],
            "vgs_v": require(figures, "vgs_settled_v")[0]}


# AMPLIFIER

def amplifier(folder, header, netlist):
    body = (DECKS / "ota.spice").read_text()
    work, figures = simulate("ota", body, folder, header, netlist,
                             includes=["benches/next_stage.spice", "benches/ota_step_circuit.spice"])
    size, error = require(figures, "step_size_v", "step_error_v")
    rise = read_columns(work / "transfer_rise.txt", 4)
    fall = read_columns(work / "transfer_fall.txt", 4)
    points = sorted({(row[3], row[1]) for row in rise + fall})
    vout, vin = monotonic(points)
    return {"vout_v": vout, "vin_v": vin}, {"size_v": size, "error_v": error, "time_s": STEP_TIME}


def monotonic(points):
    """The part of the transfer around zero output over which output rises with input."""
    centre = min(range(len(points)), key=lambda index: abs(points[index][0]))
    low = centre
    while low > 0 and points[low - 1][1] < points[low][1]:
        low -= 1
    high = centre
    while high < len(points) - 1 and points[high + 1][1] > points[high][1]:
        high += 1
    span = points[low:high + 1]
    if len(span) < 10:
        raise RunError("the OTA transfer is not monotonic around zero output")
    return [point[0] for point in span], [point[1] for point in span]


def amplify_noise(folder, header, netlist):
    """Differential output noise variance of the amplify phase, from .noise of the OTA
    closed through the stage's own capacitors and switches, integrated. It is an
    estimate, because the run is linear about the amplify phase's operating point."""
    body = (DECKS / "noise.spice").read_text()
    work, _ = simulate("noise", body, folder, header, netlist,
                       includes=["benches/next_stage.spice", "benches/amplify_phase.spice"])
    spectrum = read_columns(work / "noise.txt", 2)
    return sum(0.5 * (low[1] ** 2 + high[1] ** 2) * (high[0] - low[0]) for low, high in zip(spectrum, spectrum[1:]))


# COMPARATORS

def thresholds(folder, header, netlist):
    body = (ROOT / "benches" / "subadc.spice").read_text().split("\n", 1)[1]
    _, figures = simulate("subadc", body, folder, header, netlist)
    high, low = require(figures, "err_high_mv", "err_low_mv")
    return {"high": VREF / 4 + high * 1e-3, "low": -VREF / 4 + low * 1e-3}


# SHORT STAGE RUN

def staircase(levels, polarity):
    points = [(0.0, COMMON_MODE)]
    for index, level in enumerate(levels):
        start = (WARM_UP + index) * PERIOD_NS + STEP_DELAY_NS
        points += [(start, points[-1][1]), (start + 0.1, COMMON_MODE + polarity * level / 2)]
    return " ".join(f"{time:g}n {volts:.7f}" for time, volts in points)


def stage_run(folder, header, netlist):
    levels = CALIBRATION + AGREEMENT
    stop = (WARM_UP + len(levels)) * PERIOD_NS + READ_AFTER_NS
    sources = (f".csparam warm_up={WARM_UP} conversions={len(levels)}\n"
               f"vsrcp srcp 0 pwl({staircase(levels, 1)})\n"
               f"vsrcn srcn 0 pwl({staircase(levels, -1)})\n"
               f".tran 1n {stop:g}n uic\n")
    body = sources + (DECKS / "stage_short.spice").read_text()
    work, _ = simulate("stage", body, folder, header, netlist,
                       includes=["cells/stage.spice", "benches/next_stage.spice"])
    rows = read_columns(work / "conversions.txt", 4, header=True)
    if len(rows) != len(levels):
        raise RunError(f"the stage run wrote {len(rows)} conversions, not {len(levels)}")
    half = supply(header) / 2
    return [{"vin_v": vin, "dh": dh > half, "dl": dl > half, "residue_v": residue}
            for vin, dh, dl, residue in rows]


# INTERPOLATION AND SUPPLY

def interpolate(xs, ys, x):
    order = np.argsort(xs)
    return float(np.interp(x, np.asarray(xs)[order], np.asarray(ys)[order]))


def supply(header):
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise RunError("the header sets no vdd")


# PARAMETERS

def parameters(folder, header, netlist, environment):
    halves, unit_area, counts, mismatch = mdac_capacitors(Path(netlist).read_text(), Path(header).read_text())
    capacitors = {key: sum(half[key] for half in halves.values()) / 2 for key in ("cs_f", "cf_f", "summing_f")}
    transfer, step = amplifier(folder, header, netlist)
    switch = switch_resistance(folder, header, netlist)
    return {
        "corner": environment["SIGNOFF_CORNER"],
        "temp_c": float(environment["SIGNOFF_TEMP"]),
        "vdd_v": float(environment["SIGNOFF_VDD"]),
        "vref_v": VREF,
        "capacitors": dict(capacitors, unit_area_um2=unit_area, mismatch_pct_um=mismatch, **counts),
        "ota": transfer,
        "step": step,
        "offsets_v": {"minus": 0.0, "zero": 0.0, "plus": 0.0},
        "switch": {"vin_v": switch["vin_v"], "ron_ohm": switch["ron_ohm"], "source_ohm": SOURCE_OHM,
                   "track_f": sum(half["track_f"] for half in halves.values()) / 2},
        "noise": {"ota_out_v2": amplify_noise(folder, header, netlist),
                  "estimate": ".noise of the amplify phase about its operating point, integrated from 1 kHz to 10 GHz"},
        "thresholds_v": thresholds(folder, header, netlist),
        "sample_rate_hz": 1e9 / PERIOD_NS,
    }


def calibrate(document, points):
    """Offsets for each D: the calibration conversions against the model without offsets."""
    document["offsets_v"] = {"minus": 0.0, "zero": 0.0, "plus": 0.0}
    params = parse(document)
    for point in points:
        d = digital.stage_code(point["dh"], point["dl"])
        modelled = stage.residue(params, [point["vin_v"]], [d])[0]
        document["offsets_v"][{-1: "minus", 0: "zero", 1: "plus"}[d]] = point["residue_v"] - modelled
    if len({digital.stage_code(point["dh"], point["dl"]) for point in points}) != 3:
        raise RunError("the calibration conversions did not give D = -1, 0 and +1")
    return document


def main():
    parser = argparse.ArgumentParser(description="Model parameters from block runs, then SNDR and agreement")
    parser.add_argument("--params", help="use this parameter file and skip the block runs")
    options = parser.parse_args()
    environment = os.environ
    try:
        if options.params:
            params = load(options.params)
            figures = terms_db(params)
        else:
            header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
            folder = Path(environment.get("SIGNOFF_DIR", "."))
            document = parameters(folder, header, netlist, environment)
            points = stage_run(folder, header, netlist)
            calibration, agreement_points = points[:len(CALIBRATION)], points[len(CALIBRATION):]
            document = calibrate(document, calibration)
            path = folder / "params.json"
            path.write_text(json.dumps(document, indent=1))
            params = load(path)
            figures = terms_db(params)
            result = agreement_mv(params, [(p["vin_v"], p["dh"], p["dl"], p["residue_v"]) for p in agreement_points])
            figures.update(agreement_mv=result.agreement_mv, model_error_mv=result.model_mv,
                           transistor_error_mv=result.transistor_mv)
        figures["sndr_noiseless_db"] = sndr_db(params, noise=False)
        figures["cs_cf_ratio"] = params.capacitors.cs_f / params.capacitors.cf_f
    except (KeyError, RunError, ParameterError, ModelError, PointError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
