import math
import re
from collections import defaultdict
from pathlib import Path

NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, suffix = match.groups()
    for unit in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(unit):
            return float(value) * SCALE[unit]
    return float(value)


def arithmetic(expression):
    """Value of a kit parameter such as 1.1*1.5E-15: numbers, * and / only."""
    if not re.fullmatch(r"[0-9eE.+\-*/ ]+", expression):
        raise NetlistError(f"unexpected parameter expression {expression!r}")
    value = 1.0
    for index, factor in enumerate(re.split(r"([*/])", expression.replace(" ", ""))):
        if index % 2:
            operator = factor
        elif index == 0:
            value = float(factor)
        else:
            value = value * float(factor) if operator == "*" else value / float(factor)
    return value


def subcircuit_lines(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines = []
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside and not raw.startswith("*"):
            lines.append(raw)
    raise NetlistError(f"no subcircuit {name}")


# KIT CAPACITOR

def mim_constants(header_text):
    """Area and edge capacitance of cap_cmim and its matching coefficient, from the kit's files of this corner."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError("the header names no capacitor corner")
    corner_file, section = Path(match.group(1)), match.group(2)
    corner_text = corner_file.read_text()
    block = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", corner_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise NetlistError(f"no section {section} in {corner_file}")
    area = re.search(r"cap_carea\s*=\s*([^\s]+)", block.group(1))
    if not area:
        raise NetlistError(f"no cap_carea in section {section}")
    model_text = (corner_file.parent / "capacitors_mod.lib").read_text()
    edge = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([^\s)]+)", model_text, re.IGNORECASE)
    mismatch_text = (corner_file.parent / "capacitors_mod_mismatch.lib").read_text()
    sigma = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)", mismatch_text)
    if not edge or not sigma:
        raise NetlistError("the kit's cap_cmim model has no CJSW or matching coefficient")
    return {
        "area_f_um2": arithmetic(area.group(1)),
        "edge_f_um": spice_number(edge.group(1)),
        "mismatch_pct_um": 100 * float(sigma.group(1)),
    }


def mim_capacitance(width_um, length_um, constants):
    return constants["area_f_um2"] * width_um * length_um + constants["edge_f_um"] * 2 * (width_um + length_um)


# CAPACITANCE BETWEEN NETS

def capacitance_map(lines, constants):
    """Capacitance between each pair of nets of a subcircuit, kit capacitors and extracted wiring together."""
    pairs = defaultdict(float)
    units = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
        elif name.startswith("x") and len(words) >= 4 and words[3] == "cap_cmim":
            options = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                width, length = spice_number(options["w"]) * 1e6, spice_number(options["l"]) * 1e6
            except KeyError as missing:
                raise NetlistError(f"cap_cmim without {missing}: {line}") from None
            value = mim_capacitance(width, length, constants)
            units.append((words[1], words[2], width * length))
        else:
            continue
        if not math.isfinite(value) or value < 0:
            raise NetlistError(f"bad capacitance in {line}")
        first, second = sorted((words[1], words[2]))
        if first != second:
            pairs[(first, second)] += value
    return pairs, units


def between(pairs, net, others):
    return sum(value for (first, second), value in pairs.items()
               if (first == net and second in others) or (second == net and first in others))


def touching(pairs, net, exclude=()):
    return sum(value for (first, second), value in pairs.items()
               if net in (first, second) and not ({first, second} - {net}) & set(exclude))


def mdac_capacitors(netlist_text, header_text, cell="sampler"):
    """Cs, Cf and the rest of the summing node for each half, with the unit area, from the netlist."""
    constants = mim_constants(header_text)
    pairs, units = capacitance_map(subcircuit_lines(netlist_text, cell), constants)
    halves = {}
    for side in ("p", "n"):
        summing, samples, feedback = f"x{side}", {f"s1{side}", f"s2{side}"}, {f"f{side}"}
        tracked = {f"s1{side}", f"s2{side}", f"f{side}", f"ua{side}", f"ub{side}"}
        halves[side] = {
            "cs_f": between(pairs, summing, samples),
            "cf_f": between(pairs, summing, feedback),
            "summing_f": touching(pairs, summing, exclude=samples | feedback),
            "track_f": sum(touching(pairs, net, exclude=tracked) for net in tracked),
        }
        if halves[side]["cs_f"] <= 0 or halves[side]["cf_f"] <= 0:
            raise NetlistError(f"no Cs or Cf on {summing} of {cell}")
    mdac_units = [(plus, minus, area) for plus, minus, area in units if "xp" in (plus, minus)]
    sampling = [area for plus, minus, area in mdac_units if {plus, minus} & {"s1p", "s2p"}]
    feedback = [area for plus, minus, area in mdac_units if "fp" in (plus, minus)]
    if not sampling or not feedback:
        raise NetlistError("no MDAC unit capacitor found")
    counts = {"units_cs": len(sampling), "units_cf": len(feedback)}
    return halves, min(sampling + feedback), counts, constants["mismatch_pct_um"]
