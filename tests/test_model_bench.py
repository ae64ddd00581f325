import os
from pathlib import Path

import pytest

from model import bench, netlist, runs
from model.params import parse

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def header(section="cap_typ"):
    return f".lib {KIT}/cornerCAP.lib {section}\n.param vdd=1.2\n"


# NETLIST

def test_capacitors_of_a_known_half():
    text = (CASES / "model_netlist.spice").read_text()
    halves, unit_area, counts, mismatch = netlist.mdac_capacitors(text, header(), cell="sampler")
    unit = 1.5e-15 * 100 + 40e-18 * 40
    assert halves["p"]["cs_f"] == pytest.approx(2 * unit)
    assert halves["p"]["cf_f"] == pytest.approx(2 * unit + 1e-15)
    assert halves["p"]["summing_f"] == pytest.approx(2.5e-15)
    assert unit_area == pytest.approx(100.0)
    assert counts == {"units_cs": 2, "units_cf": 2}
    assert mismatch == pytest.approx(1.0)


def test_slow_capacitor_corner_is_read():
    constants = netlist.mim_constants(header("cap_wcs"))
    assert constants["area_f_um2"] == pytest.approx(1.1 * 1.5e-15)


def test_header_without_capacitor_corner_fails():
    with pytest.raises(netlist.NetlistError, match="capacitor corner"):
        netlist.mim_constants(".param vdd=1.2\n")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.subcircuit_lines((CASES / "model_netlist.spice").read_text(), "mdac")


@pytest.mark.parametrize("text", ["1e-15x3", "fF", "", "1..5"])
def test_garbled_capacitance_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number(text)


def test_spice_numbers():
    assert netlist.spice_number("9.08u") == pytest.approx(9.08e-6)
    assert netlist.spice_number("2.14331e-15") == pytest.approx(2.14331e-15)
    assert netlist.spice_number("1meg") == pytest.approx(1e6)
    assert netlist.arithmetic("0.9*1.5E-15") == pytest.approx(1.35e-15)


# TABLES

def test_table_is_read(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("vin_v dh_v dl_v residue_v\n0.1 1.2 0 0.2\n-0.1 0 1.2 -0.2\n")
    assert runs.read_columns(path, 4, header=True) == [[0.1, 1.2, 0.0, 0.2], [-0.1, 0.0, 1.2, -0.2]]


@pytest.mark.parametrize("text", ["1 2 3 4\n1 2 3\n", "1 2 3 4\n1 2 x 4\n", "1 2 3 4\n", "1 2 3 nan\n5 6 7 8\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises((runs.RunError, ValueError)):
        runs.read_columns(path, 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(runs.RunError, match="not written"):
        runs.read_columns(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("line", ["Error: no such vector vin_rise", "doAnalyses: TRAN:  Timestep too small",
                                  "noise simulation(s) aborted", "Error on line 12 or its substitute:"])
def test_simulator_errors_are_fatal(line):
    assert runs.FATAL.match(line.strip())


def test_notes_are_not_fatal():
    assert not runs.FATAL.match("Note: Starting dynamic gmin stepping")


def test_missing_figure_fails():
    with pytest.raises(runs.RunError, match="step_error_v"):
        runs.require({"step_size_v": 0.5}, "step_size_v", "step_error_v")


# BLOCK RUNS

def test_transfer_keeps_the_rising_span_around_zero():
    points = [(-0.9, -3e-4), (-0.8, -2e-4)] + [(0.1 * k, 1e-5 * k) for k in range(-7, 8)] + [(0.8, 2e-4), (0.9, 1e-4)]
    vout, vin = bench.monotonic(sorted(points))
    assert vout[0] == pytest.approx(-0.9) and vout[-1] == pytest.approx(0.8)
    assert all(later > earlier for earlier, later in zip(vin, vin[1:]))


def test_short_transfer_fails():
    with pytest.raises(runs.RunError, match="monotonic"):
        bench.monotonic([(-0.1, 1e-4), (0.0, 0.0), (0.1, -1e-4)])


def test_staircase_steps_after_the_warm_up():
    text = bench.staircase([0.2, -0.4], 1)
    assert text.startswith("0n 0.6000000 302n 0.6000000 302.1n 0.7000000 352n 0.7000000 352.1n 0.4000000")


def test_interpolation_in_both_orders():
    assert bench.interpolate([0.0, 1.0], [10.0, 20.0], 0.25) == pytest.approx(12.5)
    assert bench.interpolate([1.0, 0.0], [20.0, 10.0], 0.25) == pytest.approx(12.5)


def test_calibration_reproduces_its_own_points():
    document = __import__("json").loads((CASES / "model_tt_example.json").read_text())
    points = [{"vin_v": 0.0, "dh": False, "dl": True, "residue_v": 2e-5},
              {"vin_v": 0.3, "dh": True, "dl": True, "residue_v": 0.1 + 5e-5},
              {"vin_v": -0.3, "dh": False, "dl": False, "residue_v": -0.1 - 4e-5}]
    params = parse(bench.calibrate(document, points))
    from model import stage
    for point, d in zip(points, (0, 1, -1)):
        assert stage.residue(params, [point["vin_v"]], [d])[0] == pytest.approx(point["residue_v"], abs=1e-9)


def test_calibration_needs_every_code():
    document = __import__("json").loads((CASES / "model_tt_example.json").read_text())
    points = [{"vin_v": 0.0, "dh": False, "dl": True, "residue_v": 0.0}] * 3
    with pytest.raises(runs.RunError, match="D = -1, 0 and \\+1"):
        bench.calibrate(document, points)


def test_each_half_keeps_its_own_parasitics():
    text = (CASES / "model_netlist.spice").read_text()
    halves, _, _, _ = netlist.mdac_capacitors(text, header(), cell="sampler")
    assert halves["n"]["summing_f"] == pytest.approx(3.5e-15)
    assert halves["n"]["cf_f"] < halves["p"]["cf_f"]


def test_half_without_feedback_fails():
    text = (CASES / "model_netlist.spice").read_text().replace("X7 xn fn", "X7 xn s9n").replace("X8 xn fn", "X8 xn s9n")
    with pytest.raises(netlist.NetlistError, match="no Cs or Cf on xn"):
        netlist.mdac_capacitors(text, header(), cell="sampler")
