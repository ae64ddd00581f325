import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import sndr, stage
from model.agreement import PointError, agreement_mv
from model.digital import ideal_code
from model.params import ParameterError, load, parse

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "model_tt_example.json"
LSB = 1.0 / 1024  # V, 10 bits over -VREF to +VREF


def example():
    return json.loads(EXAMPLE.read_text())


def ideal_document():
    document = example()
    document["capacitors"].update(cs_f=2.5e-13, cf_f=2.5e-13, summing_f=0.0, mismatch_pct_um=0.0)
    document["ota"] = {"vout_v": [-1.0, 1.0], "vin_v": [-1e-9, 1e-9]}
    document["step"]["error_v"] = 0.0
    document.update(offsets_v={"minus": 0.0, "zero": 0.0, "plus": 0.0})
    document["switch"].update(ron_ohm=[0.0] * len(document["switch"]["vin_v"]), source_ohm=0.0)
    document["noise"]["ota_out_v2"] = 0.0
    return document


def ramp(count=2001):
    return np.linspace(-0.5, 0.5, count)


def decision_pair(code):
    return {-1: (0, 0), 0: (0, 1), 1: (1, 1)}[code]


def run_points(params, vin, errors):
    d = sndr.stage_codes(params, vin)
    residue = stage.residue(params, vin, d) + np.asarray(errors)
    return [(level, *decision_pair(code), value) for level, code, value in zip(vin, d, residue)]


# IDEAL STAGE

def test_ideal_stage_has_no_residue_error():
    params = parse(ideal_document())
    vin = ramp()
    d = sndr.stage_codes(params, vin)
    error = stage.residue(params, vin, d) - stage.ideal_residue(vin, d, params.vref_v)
    assert np.max(np.abs(error)) < 1e-8


def test_ideal_stage_gives_the_sndr_of_a_10_bit_quantiser():
    params = parse(ideal_document())
    figure = sndr.sndr_db(params, noise=False, mismatch=False, offsets=False, switch=False)
    assert figure == pytest.approx(6.02 * 10 + 1.76 + sndr.AMPLITUDE_DBFS, abs=0.2)


def test_ideal_stage_gives_every_code_at_its_centre():
    params = parse(ideal_document())
    vin = -0.5 + (np.arange(1024) + 0.5) * LSB
    assert list(sndr.convert(params, vin)) == [ideal_code(level, 0.5) for level in vin]


# EQUATIONS

def test_gain_error_of_a_tenth_of_a_percent():
    document = ideal_document()
    document["capacitors"]["cs_f"] = 1.001 * document["capacitors"]["cf_f"]
    params = parse(document)

    # (1 + Cs/Cf) VIN - (Cs/Cf) VREF against 2 VIN - VREF is 0.001 (VIN - VREF)
    expected = 0.001 * (0.3 - 0.5)
    error = stage.residue(params, [0.3], [1])[0] - stage.ideal_residue(0.3, 1, 0.5)
    assert error == pytest.approx(expected, abs=1e-9)
    assert error < 0


def test_finite_gain_follows_the_feedback_factor():
    document = ideal_document()
    document["capacitors"]["summing_f"] = 5e-14
    document["ota"] = {"vout_v": [-1.0, 1.0], "vin_v": [-1e-3, 1e-3]}
    params = parse(document)
    loss = 1 / (1 + (2.5e-13 * 2 + 5e-14) / (1000 * 2.5e-13))
    assert stage.residue(params, [0.2], [0])[0] == pytest.approx(0.4 * loss, rel=1e-9)


def test_either_sense_of_the_ota_transfer_gives_one_residue():
    document = ideal_document()
    document["ota"] = {"vout_v": [-1.0, 1.0], "vin_v": [-1e-3, 1e-3]}
    rising = parse(document)
    document["ota"]["vin_v"] = [1e-3, -1e-3]
    falling = parse(document)
    vin = ramp(11)
    d = sndr.stage_codes(rising, vin)
    assert np.allclose(stage.residue(rising, vin, d), stage.residue(falling, vin, d), atol=1e-12)


def test_ota_offset_in_the_transfer_is_not_counted_twice():
    document = ideal_document()
    document["ota"]["vin_v"] = [-1e-9 + 1e-3, 1e-9 + 1e-3]
    params = parse(document)
    assert stage.residue(params, [0.0], [0])[0] == pytest.approx(0.0, abs=1e-8)


def test_output_saturates_at_the_end_of_the_ota_swing():
    document = ideal_document()
    document["ota"] = {"vout_v": [-0.3, 0.3], "vin_v": [-1e-9, 1e-9]}
    params = parse(document)
    assert stage.residue(params, [0.2], [0])[0] == pytest.approx(0.3)


def test_settling_error_scales_with_the_residue():
    document = ideal_document()
    document["step"].update(size_v=0.5, error_v=2e-5)
    params = parse(document)
    assert stage.residue(params, [0.125], [0])[0] == pytest.approx(0.25 - 1e-5, abs=1e-9)
    assert stage.residue(params, [-0.125], [0])[0] == pytest.approx(-0.25 + 1e-5, abs=1e-9)


def test_offsets_add_by_d():
    document = ideal_document()
    document.update(offsets_v={"minus": -2e-5, "zero": 1e-5, "plus": 4e-5})
    params = parse(document)
    vin = np.array([0.3, -0.3, 0.0])
    d = np.array([1, -1, 0])
    error = stage.residue(params, vin, d) - stage.ideal_residue(vin, d, 0.5)
    assert error == pytest.approx([4e-5, -2e-5, 1e-5], abs=1e-9)


def test_unit_split_at_d_zero_gives_an_offset():
    params = parse(ideal_document())
    mdac = stage.Mdac(np.array([1.26e-13, 1.24e-13]), 2.5e-13, 0.0)
    offset = stage.residue(params, [0.0], [0], mdac)[0]
    assert offset == pytest.approx(-(0.02e-13 / 2.5e-13) * 0.5, abs=1e-9)


def test_linear_switch_resistance_only_delays_the_differential():
    document = ideal_document()
    node = document["switch"]["vin_v"]
    document["switch"]["ron_ohm"] = [20 + 40 * (level - 0.6) for level in node]
    document["switch"]["source_ohm"] = 25.0
    params = parse(document)
    vin, slope = np.array([-0.4, 0.1, 0.45]), np.array([1e7, -2e7, 3e6])
    delay = 45.0 * document["switch"]["track_f"]
    assert np.allclose(stage.sampled(params, vin, slope), vin - delay * slope, atol=1e-15)


def test_sampled_noise_is_two_kt_over_c():
    params = load(EXAMPLE)
    expected = 2 * 1.380649e-23 * 300.15 / 4.98e-13
    assert stage.sampled_noise_variance(params) == pytest.approx(expected, rel=1e-9)


# MISMATCH

def test_mismatch_points_lie_on_the_three_sigma_circle():
    params = load(EXAMPLE)
    unit = 0.01 / math.sqrt(82.4) / math.sqrt(2)
    ratio_sigma = unit * math.sqrt(1 / 2 + 1 / 2)
    split_sigma = math.sqrt(2) * unit
    nominal = stage.nominal_mdac(params)
    for mdac in stage.three_sigma_mdacs(params):
        ratio = (mdac.ratio / nominal.ratio - 1) / ratio_sigma
        units = mdac.sampling
        split = (units[0] - units[1]) / units.mean() / split_sigma
        assert math.hypot(ratio, split) == pytest.approx(3.0, rel=2e-3)


def test_mismatch_reaches_three_sigma_of_each_mode_alone():
    params = load(EXAMPLE)
    unit = 0.01 / math.sqrt(82.4) / math.sqrt(2)
    ratio_only = stage.mismatched_mdac(params, 3, 0)
    split_only = stage.mismatched_mdac(params, 0, -3)
    nominal = stage.nominal_mdac(params)
    assert ratio_only.ratio / nominal.ratio - 1 == pytest.approx(3 * unit, rel=2e-3)
    assert (split_only.sampling[0] - split_only.sampling[1]) / split_only.sampling.mean() == pytest.approx(
        -3 * math.sqrt(2) * unit, rel=1e-6)


def test_worst_mismatch_is_chosen_on_the_clean_tone(monkeypatch):
    params = load(EXAMPLE)
    clean, _, _ = sndr.tone(params)
    seen = []
    choose = sndr.worst_mdac
    monkeypatch.setattr(sndr, "worst_mdac", lambda params, vin: seen.append(vin.copy()) or choose(params, vin))
    sndr.output_codes(params, sndr.TERMS)
    sndr.output_codes(params, ("mismatch",))
    assert len(seen) == 2
    for vin in seen:
        assert np.array_equal(vin, clean)


def test_worst_mismatch_gives_the_lowest_sndr_of_the_circle():
    params = load(EXAMPLE)
    vin, _, cycles = sndr.tone(params)
    chosen = sndr.worst_mdac(params, vin)
    figures = [sndr.sndr_of_codes(sndr.convert(params, vin, mdac=mdac), cycles) for mdac in stage.three_sigma_mdacs(params)]
    assert sndr.sndr_of_codes(sndr.convert(params, vin, mdac=chosen), cycles) == pytest.approx(min(figures))
    assert min(figures) < max(figures)


# REDUNDANCY

def within_one_lsb(params, offset_high, offset_low):
    vin = ramp()
    codes = sndr.convert(params, vin, offset_high, offset_low)
    ideal = np.array([ideal_code(level, 0.5) for level in vin])
    return np.max(np.abs(codes - ideal)) <= 1


@pytest.mark.parametrize("sign", [1, -1])
def test_redundancy_absorbs_60_mv(sign):
    params = parse(ideal_document())
    assert within_one_lsb(params, sign * 0.060, -sign * 0.060)
    assert within_one_lsb(params, sign * 0.060, sign * 0.060)


@pytest.mark.parametrize("offset_high, offset_low", [(0.130, 0.0), (-0.130, 0.0), (0.0, 0.130), (0.0, -0.130)])
def test_redundancy_does_not_absorb_130_mv(offset_high, offset_low):
    assert not within_one_lsb(parse(ideal_document()), offset_high, offset_low)


def test_comparator_offsets_come_from_the_threshold_rows():
    assert sndr.comparator_offsets_v() == pytest.approx((0.060, -0.060))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        sndr.comparator_offsets_v(tmp_path / "none.toml")


# SNDR

def test_example_sndr_terms():
    figures = sndr.terms_db(load(EXAMPLE))
    assert figures["sndr_quantiser_db"] == pytest.approx(sndr.ideal_sndr_db(), abs=0.2)
    assert figures["sndr_db"] < figures["sndr_stage_db"]
    for term in sndr.TERMS:
        assert figures[f"sndr_{term}_db"] <= figures["sndr_stage_db"] + 0.05


def test_sndr_is_repeatable_with_its_seed():
    params = load(EXAMPLE)
    assert sndr.sndr_db(params, seed=7) == sndr.sndr_db(params, seed=7)


def test_sndr_counts_noise_in_any_bin():
    codes = 100 * np.sin(2 * math.pi * 5 * np.arange(64) / 64)
    spur = codes + 1.0 * np.sin(2 * math.pi * 9 * np.arange(64) / 64)
    assert sndr.sndr_of_codes(spur, 5) == pytest.approx(40.0, abs=1e-9)
    low = codes + 1.0 * np.sin(2 * math.pi * 2 * np.arange(64) / 64)
    assert sndr.sndr_of_codes(low, 5) == pytest.approx(40.0, abs=1e-9)


def test_command_prints_the_figure(capsys):
    assert sndr.main([str(EXAMPLE)]) == 0
    assert "sndr_db = " in capsys.readouterr().out


def test_command_fails_on_a_missing_file(tmp_path):
    assert sndr.main([str(tmp_path / "none.json")]) == 1


# PARAMETER FILE

def write(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    return path


def test_example_file_loads():
    params = load(EXAMPLE)
    assert params.corner == "tt" and params.capacitors.units_cs == 2


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such"):
        load(tmp_path / "none.json")


def test_unparseable_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="not valid JSON"):
        load(write(tmp_path, EXAMPLE.read_text()[:-40]))


def test_garbled_number_fails(tmp_path):
    text = EXAMPLE.read_text().replace('"zero": 1e-05', '"zero": 1e-0.5')
    with pytest.raises(ParameterError):
        load(write(tmp_path, text))


def test_nan_fails(tmp_path):
    text = EXAMPLE.read_text().replace('"plus": 2e-05', '"plus": NaN')
    with pytest.raises(ParameterError, match="NaN"):
        load(write(tmp_path, text))


def without(path):
    document = example()
    *groups, key = path
    target = document
    for group in groups:
        target = target[group]
    del target[key]
    return document


@pytest.mark.parametrize("path", [("corner",), ("vref_v",), ("capacitors", "cf_f"), ("ota", "vin_v"),
                                  ("step", "error_v"), ("switch", "track_f"), ("noise", "estimate"),
                                  ("thresholds_v", "low"), ("sample_rate_hz",)])
def test_missing_key_fails(path):
    with pytest.raises(ParameterError, match="missing " + ".".join(path)):
        parse(without(path))


@pytest.mark.parametrize("group, key, value", [
    (None, "temp_c", "27"),
    (None, "corner", 1),
    ("capacitors", "units_cs", 2.0),
    ("capacitors", "cs_f", True),
    ("capacitors", "summing_f", None),
    ("ota", "vout_v", []),
    ("ota", "vout_v", [0.1, 0.2]),
    ("switch", "ron_ohm", [20.0, "x"]),
    ("capacitors", "cs_f", -1e-13),
    ("capacitors", "units_cs", 3),
    ("step", "size_v", 0.0),
    ("thresholds_v", "high", -0.2),
    ("ota", "vout_v", [0.0] * 27),
    (None, "extra", 1.0),
])
def test_wrong_value_fails(group, key, value):
    document = example()
    (document[group] if group else document)[key] = value
    with pytest.raises(ParameterError):
        parse(document)


def test_unequal_table_lengths_fail_in_both_orders():
    for shorter in ("vin_v", "ron_ohm"):
        document = example()
        document["switch"][shorter] = document["switch"][shorter][:-1]
        with pytest.raises(ParameterError, match="has"):
            parse(document)


def test_note_is_allowed_and_optional():
    document = example()
    del document["note"]
    assert parse(document).corner == "tt"
    document["note"] = 3
    with pytest.raises(ParameterError):
        parse(document)


# AGREEMENT

LEVELS = np.array([0.41, -0.33, 0.02, -0.48, 0.27, -0.12, 0.13, -0.26, 0.49, -0.05])


def test_agreement_of_a_close_run():
    params = load(EXAMPLE)
    result = agreement_mv(params, run_points(params, LEVELS, 50e-6 * (-1) ** np.arange(len(LEVELS))))
    assert result.agreement_mv == pytest.approx(0.05, abs=1e-9)
    assert result.model_mv < 0.3 and result.transistor_mv < 0.4


def test_agreement_fails_a_residue_paired_with_another_conversions_d():
    params = load(EXAMPLE)
    run = run_points(params, LEVELS, np.zeros(len(LEVELS)))
    shifted = [(level, high, low, run[index - 1][3]) for index, (level, high, low, _) in enumerate(run)]
    result = agreement_mv(params, shifted)
    assert result.agreement_mv > 100
    assert result.transistor_mv > 100


@pytest.mark.parametrize("errors", [[1e-4, -4e-4, 0.0], [0.0, -4e-4, 1e-4], [-4e-4, 1e-4, 0.0], [0.0, 1e-4, -4e-4]])
def test_agreement_takes_the_largest_error_in_any_order(errors):
    params = load(EXAMPLE)
    result = agreement_mv(params, run_points(params, np.array([0.3, -0.1, 0.05]), errors))
    assert result.agreement_mv == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("ends", [(0.3e-3, -0.1e-3), (-0.1e-3, 0.3e-3)])
def test_transistor_error_takes_the_largest_in_either_order(ends):
    params = load(EXAMPLE)
    vin = np.array([0.3, -0.1])
    d = sndr.stage_codes(params, vin)
    ideal = stage.ideal_residue(vin, d, 0.5) + np.array(ends)
    run = [(level, *decision_pair(code), value) for level, code, value in zip(vin, d, ideal)]
    assert agreement_mv(params, run).transistor_mv == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("run", [
    [],
    None,
    [(0.1, 1, 1)],
    [(0.1, 1, 1, 0.2, 0.0)],
    [(0.1, 1, 1, float("nan"))],
    [(0.1, 2, 1, 0.2)],
    [(0.1, 1, 0, 0.2)],
    [("0.1", 1, 1, 0.2)],
    "0.1 1 1 0.2",
])
def test_garbled_points_fail(run):
    with pytest.raises(PointError):
        agreement_mv(load(EXAMPLE), run)
