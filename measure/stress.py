"""Oxide and junction stress of every MOS in a run, from its expanded listing and raw file."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import RecordError

# Gate-to-body is exempt once the gate is this far past the nearer channel end. Below it the
# surface is depleted or accumulated and the whole gate-to-body voltage is counted, which
# overstates the oxide field in depletion.
INVERSION_V = 0.3

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
MOS_MODEL = re.compile(r"_(lv|hv)_(n|p)mos", re.I)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    polarity: str  # n or p


def devices(listing_path):
    """The MOS instances of an expanded listing (`listing e`)."""
    path = Path(listing_path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = LISTING_LINE.match(line)
        if match and (kind := MOS_MODEL.search(match[6])):
            found.append(Device(match[1].lower(), *(node.lower() for node in match.group(2, 3, 4, 5)), kind[2].lower()))
    if not found:
        raise RecordError(f"{path}: no MOS device in the listing")
    return found


def terminal_nodes(found):
    return sorted({node for device in found for node in (device.drain, device.gate, device.source, device.body)} - {"0", "gnd"})


def write_script(found, raw_name):
    """An ngspice script that writes the terminal voltages of every device, and nothing else, after the run.

    ngspice ignores `save` in a sourced script, so the deck runs with everything saved and
    this script's `write` picks the terminals out.
    """
    return "*ng_script\nwrite " + raw_name + "".join(f" v({node})" for node in terminal_nodes(found)) + "\n"


def _voltage(waves, node, device):
    if node in ("0", "gnd"):
        return 0.0
    try:
        return waves[f"v({node})"]
    except KeyError:
        raise RecordError(f"{device.name}: node {node} has no voltage in the run") from None


def boundary_crossings(overdrive, gate_body, time):
    """|VGB| and time where the overdrive crosses INVERSION_V, interpolated between the samples around it.

    A boosted gate sweeps the last few tens of millivolts before the boundary in picoseconds, so
    the samples alone seldom land near the worst point.
    """
    below = overdrive[:-1] - INVERSION_V
    above = overdrive[1:] - INVERSION_V
    index = np.flatnonzero((below > 0) != (above > 0))
    fraction = below[index] / (below[index] - above[index])
    values = np.abs(gate_body[index] + fraction * (gate_body[index + 1] - gate_body[index]))
    times = time[index] + fraction * (time[index + 1] - time[index])
    return values, times


def device_stress(found, waves, vdd):
    """Each device's worst excess over vdd of |VGS|, |VGD|, |VDS| (and |VGB| outside inversion) and worst forward junction bias.

    Returns a list of (device, excess_v, excess_where, forward_v, forward_where).
    """
    time = waves.get("time")
    if time is None or not len(time):
        raise RecordError("the run has no time axis")
    rows = []
    for device in found:
        drain, gate, source, body = (_voltage(waves, node, device) for node in (device.drain, device.gate, device.source, device.body))
        sign = 1 if device.polarity == "n" else -1
        overdrive = gate - np.minimum(drain, source) if sign > 0 else np.maximum(drain, source) - gate
        overdrive = np.broadcast_to(overdrive, time.shape)
        gate_body = np.broadcast_to(gate - body, time.shape)
        crossed, crossed_at = boundary_crossings(overdrive, gate_body, time)
        across = {"vgs": (np.abs(gate - source), time), "vgd": (np.abs(gate - drain), time),
                  "vds": (np.abs(drain - source), time),
                  "vgb": (np.concatenate([np.where(overdrive > INVERSION_V, 0.0, np.abs(gate_body)), crossed]),
                          np.concatenate([time, crossed_at]))}
        junctions = {"bs": sign * (body - source), "bd": sign * (body - drain)}
        if device.polarity == "p":
            junctions["well"] = -body + np.zeros_like(time)
        excess, forward = (-np.inf, ""), (-np.inf, "")
        for label, (values, at) in across.items():
            values = np.broadcast_to(values, at.shape)
            index = int(np.argmax(values))
            if values[index] - vdd > excess[0]:
                excess = (float(values[index] - vdd), f"{device.name} {label} at {at[index] * 1e9:.3f} ns")
        for label, values in junctions.items():
            values = np.broadcast_to(values, time.shape)
            index = int(np.argmax(values))
            if values[index] > forward[0]:
                forward = (float(values[index]), f"{device.name} {label} at {time[index] * 1e9:.2f} ns")
        rows.append((device, excess[0], excess[1], forward[0], forward[1]))
    return rows


def stress(found, waves, vdd):
    """Worst excess over vdd and worst forward junction bias over every device.

    Returns (excess_v, excess_where, forward_v, forward_where).
    """
    rows = device_stress(found, waves, vdd)
    worst_excess = max(rows, key=lambda row: row[1])
    worst_forward = max(rows, key=lambda row: row[3])
    return worst_excess[1], worst_excess[2], worst_forward[3], worst_forward[4]


def block(device):
    """The first two instance levels of a device name (n.xdut.xsub.xdl1.xmn.nsg13_lv_nmos gives xdut.xsub)."""
    levels = device.name.split(".")[1:-1]
    return ".".join(levels[:2]) if levels else device.name
