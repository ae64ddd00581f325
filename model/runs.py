import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# ngspice reports errors in several forms, and some of them still exit 0.
FATAL = re.compile(r"^(error|.*\berror:|.*timestep too small|.*no such vector|.*simulation\(s\) aborted)", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def deck_text(name, body, header, netlist, includes=()):
    lines = [f"model {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / include}" for include in includes]
    return "\n".join(lines) + "\n" + body + ("" if body.endswith("\n") else "\n")


def simulate(name, body, folder, header, netlist, includes=()):
    """Runs one deck in its own folder and returns the figures that it echoes."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not installed")
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(name, body, header, netlist, includes))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines() if FATAL.match(line.strip())]
    if result.returncode != 0 or fatal:
        raise RunError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(fatal[:3])}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return work, figures


def read_columns(path, columns, header=False):
    """Numeric table written by wrdata or echo; every row must hold the expected number of columns."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name} was not written")
    rows = []
    lines = path.read_text().splitlines()
    for line in lines[1:] if header else lines:
        if not line.strip():
            continue
        values = [float(word) for word in line.split()]
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise RunError(f"{path.name}: bad row {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise RunError(f"{path.name} holds fewer than two rows")
    return rows


def require(figures, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise RunError(f"figures not printed: {', '.join(missing)}")
    return [figures[name] for name in names]
