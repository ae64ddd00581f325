import math
import struct
from pathlib import Path

import numpy as np
import pytest

from measure import stage_post, stress_post
from measure.records import RecordError, read_raw, read_table, read_values
from measure.residue import code_errors, decisions, ideal_code, residue_errors, stage_code, worst
from measure.spectrum import harmonic_bin, sfdr_db
from measure.stress import block, device_stress, devices, stress, write_script

CASES = Path(__file__).parent / "cases"
COUNT, CYCLES = 128, 61


def tone(spurs=()):
    """Coherent 0.5 V tone with harmonics given as (order, dBc)."""
    phase = 2 * math.pi * CYCLES * np.arange(COUNT) / COUNT
    signal = 0.5 * np.sin(phase + 0.3)
    for order, dbc in spurs:
        signal += 0.5 * 10 ** (dbc / 20) * np.sin(order * phase + 1.1)
    return signal + 0.6


# SPECTRUM

def test_sfdr_of_a_known_tone():
    assert sfdr_db(tone([(3, -70.0)]), CYCLES) == pytest.approx(70.0, abs=0.01)


def test_sfdr_sees_a_spur_twice_as_large():
    assert sfdr_db(tone([(3, -70.0 + 20 * math.log10(2))]), CYCLES) == pytest.approx(63.98, abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    assert sfdr_db(tone([(2, -75.0), (3, -70.0)]), CYCLES) == pytest.approx(70.0, abs=0.01)
    assert sfdr_db(tone([(2, -70.0), (3, -75.0)]), CYCLES) == pytest.approx(70.0, abs=0.01)


def test_harmonics_fold_onto_their_own_bins():
    assert harmonic_bin(2, CYCLES, COUNT) == 6
    assert harmonic_bin(3, CYCLES, COUNT) == 55


def test_sfdr_refuses_a_record_that_is_not_coherent():
    with pytest.raises(RecordError):
        sfdr_db(tone(), 64)


def test_sfdr_refuses_a_record_without_its_tone():
    with pytest.raises(RecordError):
        sfdr_db(np.full(COUNT, 0.6) + 1e-3 * np.sin(2 * math.pi * 5 * np.arange(COUNT) / COUNT), CYCLES)


# TEXT RECORDS

def test_values_are_read_in_order(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{value:.6e}\n" for value in tone()))
    assert read_values(path, COUNT) == pytest.approx(tone(), abs=1e-6)


@pytest.mark.parametrize("name, says", [("held_garbled.txt", "not a number"), ("held_nan.txt", "not finite"),
                                         ("held_empty.txt", "no values"), ("held_blank_line.txt", "empty line"),
                                         ("no_such_file.txt", "no such file")])
def test_garbled_values_fail(name, says):
    with pytest.raises(RecordError, match=says):
        read_values(CASES / name)


def test_a_short_record_fails():
    with pytest.raises(RecordError, match="3 values where 128"):
        read_values(CASES / "held_short.txt", COUNT)


@pytest.mark.parametrize("name, says", [("conversions_bad_header.txt", "header"), ("conversions_cut.txt", "2 fields where 4")])
def test_garbled_tables_fail(name, says):
    with pytest.raises(RecordError, match=says):
        read_table(CASES / name, stage_post.COLUMNS)


# RAW FILES

def binary_raw(path, names, rows, cut=0):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_ascii_raw_is_read():
    waves = read_raw(CASES / "raw_good_ascii.raw")
    assert waves["v(b)"] == pytest.approx([0.2, 0.21, 0.22])
    assert waves["time"][-1] == pytest.approx(2e-9)


def test_binary_raw_is_read(tmp_path):
    waves = read_raw(binary_raw(tmp_path / "good.raw", ["time", "v(a)"], [(0, 0.1), (1e-9, 0.4)]))
    assert waves["v(a)"] == pytest.approx([0.1, 0.4])


@pytest.mark.parametrize("name, says", [("raw_cut_ascii.raw", "end or break"), ("raw_bad_count.raw", "variable list"),
                                         ("raw_no_values.raw", "no Binary: or Values:"), ("no_such_file.raw", "no such file")])
def test_garbled_ascii_raw_fails(name, says):
    with pytest.raises(RecordError, match=says):
        read_raw(CASES / name)


def test_truncated_binary_raw_fails(tmp_path):
    with pytest.raises(RecordError, match="bytes of data"):
        read_raw(binary_raw(tmp_path / "cut.raw", ["time", "v(a)"], [(0, 0.1), (1e-9, 0.4)], cut=3))


# RESIDUE

def staircase():
    vin = np.linspace(-0.49, 0.49, 41)
    d = np.where(vin > 0.125, 1, np.where(vin > -0.125, 0, -1))
    return vin, d, 2 * vin - 0.5 * d


def test_an_ideal_stage_has_no_error():
    vin, d, residue = staircase()
    assert abs(worst(residue_errors(vin, d, residue))) < 1e-12
    assert code_errors(vin, d, residue) == 0


def test_a_residue_of_swapped_sign_fails():
    vin, d, residue = staircase()
    assert abs(worst(residue_errors(vin, d, -residue))) > 1e-3
    assert code_errors(vin, d, -residue) > 0


def test_a_residue_paired_with_another_conversions_d_fails():
    vin, d, residue = staircase()
    assert abs(worst(residue_errors(vin, np.roll(d, 1), residue))) > 1e-3
    assert code_errors(vin, np.roll(d, 1), residue) > 0


def test_redundancy_absorbs_a_late_threshold():
    vin = np.array([0.14, 0.13, -0.13])
    d = np.array([0, 0, 0])
    assert code_errors(vin, d, 2 * vin) == 0


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert worst([0.3e-3, -0.8e-3]) == pytest.approx(-0.8e-3)
    assert worst([-0.8e-3, 0.3e-3]) == pytest.approx(-0.8e-3)
    assert worst([0.9e-3, -0.2e-3]) == pytest.approx(0.9e-3)


def test_codes_at_the_ends_of_the_range():
    assert list(ideal_code([-0.6, -0.5, 0.0, 0.4999, 0.6])) == [0, 0, 512, 1023, 1023]
    assert list(stage_code([1, -1], [0.5, -0.5])) == [1023, 0]


def test_an_impossible_decision_pair_fails():
    with pytest.raises(RecordError):
        decisions([1, 0], [0, 0])


def test_stage_post_counts_an_undecided_latch_as_a_miss():
    vin, d, residue = staircase()
    dh, dl = np.where(d > 0, 1.2, 0.0), np.where(d >= 0, 1.2, 0.0)
    dh[3] = 0.6
    figures = stage_post.evaluate({"vin_v": vin, "dh_v": dh, "dl_v": dl, "residue_v": residue}, 1.2)
    assert figures["undecided"] == 1
    assert figures["code_errors"] == 1
    assert figures["residue_err_mv"] < 1e-9


def test_stage_post_sees_a_gain_error_of_two_per_mille():
    vin, d, residue = staircase()
    dh, dl = np.where(d > 0, 1.2, 0.0), np.where(d >= 0, 1.2, 0.0)
    figures = stage_post.evaluate({"vin_v": vin, "dh_v": dh, "dl_v": dl, "residue_v": residue * 1.002}, 1.2)
    assert figures["residue_err_mv"] == pytest.approx(0.96, rel=1e-3)


# STRESS

def stress_waves(gate_peak):
    time = np.linspace(0, 1e-9, 11)
    gate = np.where(time > 0.5e-9, gate_peak, 0.0)
    return {"time": time, "v(a)": gate, "v(y)": 1.2 - gate / gate_peak * 1.2 if gate_peak else np.full(11, 1.2),
            "v(vdd)": np.full(11, 1.2)}


def test_stress_finds_a_gate_above_the_supply():
    found = devices(CASES / "listing_pair.txt")
    assert [device.polarity for device in found] == ["p", "n"]
    excess, where, forward, _ = stress(found, stress_waves(1.3), 1.2)
    assert excess == pytest.approx(0.1, abs=1e-9)
    assert "vg" in where
    assert forward == pytest.approx(0.0, abs=1e-9)


def test_stress_keeps_the_worse_of_two_devices_in_either_order():
    found = devices(CASES / "listing_pair.txt")
    waves = stress_waves(1.3)
    forward_first = stress(found, waves, 1.2)
    backward = stress(list(reversed(found)), waves, 1.2)
    assert forward_first[0] == pytest.approx(backward[0])
    assert forward_first[2] == pytest.approx(backward[2])


def test_stress_sees_a_forward_junction():
    found = devices(CASES / "listing_pair.txt")
    waves = stress_waves(1.2)
    waves["v(y)"] = np.full(11, -0.08)
    _, _, forward, where = stress(found, waves, 1.2)
    assert forward == pytest.approx(0.08, abs=1e-9)
    assert "nsg13_lv_nmos bd" in where


def test_stress_fails_on_a_device_without_voltages():
    found = devices(CASES / "listing_pair.txt")
    waves = stress_waves(1.2)
    del waves["v(y)"]
    with pytest.raises(RecordError, match="node y has no voltage"):
        stress(found, waves, 1.2)


def test_stress_fails_on_a_listing_without_devices():
    with pytest.raises(RecordError, match="no MOS device"):
        devices(CASES / "raw_good_ascii.raw")


def test_the_write_script_names_every_terminal():
    script = write_script(devices(CASES / "listing_pair.txt"), "stress.raw")
    assert script.splitlines() == ["*ng_script", "write stress.raw v(a) v(vdd) v(y)"]


def test_device_stress_ranks_each_device_on_its_own():
    found = devices(CASES / "listing_pair.txt")
    waves = stress_waves(1.3)
    waves["v(y)"] = np.full(11, -0.08)
    rows = {row[0].name: row for row in device_stress(found, waves, 1.2)}
    pmos, nmos = rows["n.x1.xp.nsg13_lv_pmos"], rows["n.x1.xn.nsg13_lv_nmos"]
    assert nmos[3] == pytest.approx(0.08, abs=1e-9)
    assert pmos[3] == pytest.approx(0.0, abs=1e-9)
    assert nmos[1] == pytest.approx(0.18, abs=1e-9)


def switch_waves(gate):
    """A switch with both channel ends at 1.0 V and its body at ground, the gate on the samples given."""
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "v(vg)": np.array(gate), "v(vin)": np.full(3, 1.0), "v(plate)": np.full(3, 1.0)}


def test_stress_takes_gate_to_body_at_the_inversion_boundary_between_samples():
    # The gate rises from 1.0 to 2.2 V between two samples, so it meets the boundary (1.3 V,
    # 1.3 V to body) a quarter of the way, where no sample lies.
    found = devices(CASES / "listing_switch.txt")
    excess, where, _, _ = stress(found, switch_waves([1.0, 2.2, 2.2]), 1.2)
    assert excess == pytest.approx(0.1, abs=1e-9)
    assert "vgb at 0.250 ns" in where


def test_stress_takes_the_boundary_on_a_falling_gate_too():
    found = devices(CASES / "listing_switch.txt")
    excess, where, _, _ = stress(found, switch_waves([2.2, 2.2, 1.0]), 1.2)
    assert excess == pytest.approx(0.1, abs=1e-9)
    assert "vgb at 1.750 ns" in where


def test_stress_counts_the_whole_gate_to_body_short_of_the_boundary():
    found = devices(CASES / "listing_switch.txt")
    excess, where, _, _ = stress(found, switch_waves([1.0, 1.2, 1.0]), 1.2)
    assert excess == pytest.approx(0.0, abs=1e-9)
    assert "vgb" in where


def test_block_is_the_first_two_instance_levels():
    found = devices(CASES / "listing_pair.txt")
    assert [block(device) for device in found] == ["x1.xp", "x1.xn"]


def stress_run(folder, gate_peak):
    """A stress run folder: the pair's listing and a raw file of its terminals."""
    (folder / "listing.txt").write_text((CASES / "listing_pair.txt").read_text())
    waves = stress_waves(gate_peak)
    binary_raw(folder / "stress.raw", ["time", "v(a)", "v(vdd)", "v(y)"],
               list(zip(waves["time"], waves["v(a)"], waves["v(vdd)"], waves["v(y)"])))
    return folder


@pytest.fixture
def stress_folder(tmp_path, monkeypatch):
    """A stress run at vdd 1.2 V whose gate steps to 1.3 V at 0.6 ns."""
    monkeypatch.setenv("SIGNOFF_DIR", str(stress_run(tmp_path, 1.3)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_stress_post_prints_the_worst_devices(stress_folder, capsys):
    assert stress_post.main([]) == 0
    printed = capsys.readouterr().out
    assert "excess_mv = 100.00" in printed
    assert "oxide over 50 mV by block: x1.xn 1, x1.xp 1" in printed


def test_stress_post_judges_only_the_instance_named(stress_folder, capsys):
    assert stress_post.main(["--under", "x1"]) == 0
    assert stress_post.main(["--under", "x2"]) == 1
    assert "no MOS device inside x2" in capsys.readouterr().err


def test_stress_post_judges_a_nested_instance_alone(stress_folder, capsys):
    assert stress_post.main(["--under", "x1.xn"]) == 0
    assert "stress devices: 1" in capsys.readouterr().out
    assert stress_post.main(["--under", "x1.xq"]) == 1


def test_stress_post_splits_the_ramp_from_operation(stress_folder, capsys):
    # The excess lies in operation only.
    assert stress_post.main(["--operation-from", "0.55"]) == 0
    printed = capsys.readouterr().out
    assert "excess_mv = 100.00" in printed
    assert "excess_operation_mv = 100.00" in printed
    assert "excess_ramp_mv = 0.00" in printed
    assert "oxide (operation) over 50 mV by block: x1.xn 1, x1.xp 1" in printed
    assert "oxide (ramp) over 50 mV by block: none" in printed


def test_stress_post_counts_a_fault_on_both_sides_of_a_later_boundary(stress_folder, capsys):
    assert stress_post.main(["--operation-from", "0.95"]) == 0
    printed = capsys.readouterr().out
    assert "excess_ramp_mv = 100.00" in printed
    assert "excess_operation_mv = 100.00" in printed


def test_stress_post_fails_on_an_operation_window_past_the_run(stress_folder, capsys):
    assert stress_post.main(["--operation-from", "5"]) == 1
    assert "no sample from" in capsys.readouterr().err


def test_stress_post_judges_a_named_window_on_its_own(stress_folder, capsys):
    assert stress_post.main(["--window", "early:0:0.45", "--window", "late:0.55:2"]) == 0
    printed = capsys.readouterr().out
    assert "excess_early_mv = 0.00" in printed
    assert "excess_late_mv = 100.00" in printed
    assert "oxide (late) over 50 mV by block: x1.xn 1, x1.xp 1" in printed


@pytest.mark.parametrize("text", ["late:0.55", "late:x:2", "late:0.9:0.55", "9late:0.55:2"])
def test_stress_post_fails_on_a_garbled_window(stress_folder, capsys, text):
    assert stress_post.main(["--window", text]) == 1
    assert "stress_post:" in capsys.readouterr().err
