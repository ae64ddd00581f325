import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "plate_reading.spice"


def held(tmp_path, kplate, driven):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"plate_{kplate}_{driven}.spice"
    deck.write_text(DECK.read_text().replace(".param vin=0.8 kplate=0.0 driven=1", f".param vin=0.8 kplate={kplate} driven={driven}"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"^held_v = (\S+)$", run.stdout, re.M)
    assert match, run.stdout[-2000:] + run.stderr[-2000:]
    return float(match[1])


def test_driven_plates_ignore_a_plate_capacitance_that_acts_after_sampling(tmp_path):
    linear, nonlinear = held(tmp_path, 0.0, 1), held(tmp_path, 0.5, 1)
    assert linear == pytest.approx(0.35 + (0.6 - 0.8) * 125 / 145, abs=2e-6)
    assert abs(nonlinear - linear) < 2e-6


def test_floating_plates_would_show_it(tmp_path):
    assert abs(held(tmp_path, 0.5, 0) - held(tmp_path, 0.0, 0)) > 1e-3
