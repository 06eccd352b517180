import importlib.util
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("study", ROOT / "budget" / "study.py")
mismatch = load("mismatch", ROOT / "budget" / "mismatch.py")
kick = load("kick", ROOT / "budget" / "kick.py")
decision = load("decision", ROOT / "budget" / "decision.py")
CASES = ROOT / "tests" / "cases"


def linear_table(step):
    return study.signed_table(step * np.arange(1, 8, dtype=float), -1.0)


# shift tables and temperature

def test_shift_tables_from_thresholds():
    thresholds = {"0": np.array([0.5, -0.5])}
    for m in range(1, 8):
        thresholds[f"m{m}"] = thresholds["0"] + np.array([2.0, 3.0]) * m
    thresholds["p7"] = thresholds["0"] - np.array([2.0, 3.0]) * 7 * 1.1
    table, ratio = study.shift_tables(thresholds)
    assert table[0] == pytest.approx(2.0 * np.arange(1, 8))
    assert table[1] == pytest.approx(3.0 * np.arange(1, 8))
    assert ratio == pytest.approx([-1.1, -1.1])


def test_signed_table_orders_codes_from_minus_seven():
    shift = study.signed_table(np.arange(1, 8, dtype=float), -0.5)
    assert shift[0] == 7.0 and shift[6] == 1.0 and shift[7] == 0.0
    assert shift[8] == -0.5 and shift[14] == -3.5


def test_temperature_factor_is_a_least_squares_ratio():
    warm = np.array([[1.0, 2.0, 3.0], [2.0, 4.0, 6.0]])
    assert study.temperature_factor(1.2 * warm, warm) == pytest.approx([1.2, 1.2])
    hot = warm * np.array([[1.1, 1.2, 1.3]])
    expected = (1.1 * 1 + 1.2 * 4 + 1.3 * 9) / 14
    assert study.temperature_factor(hot, warm)[0] == pytest.approx(expected)


def test_along_taps_is_linear_between_the_end_taps():
    assert study.along_taps(2.0, 4.8, taps=[1, 8, 15]) == pytest.approx([2.0, 3.4, 4.8])


# kit sigmas and sensitivities

def test_kit_sigma_of_the_main_device_and_a_load():
    main = study.Device("nmos", 16.8, 0.6)
    threshold, factor = study.kit_sigma(main)
    assert threshold == pytest.approx(3.9 / math.sqrt(16.8 * 0.6))
    assert factor == pytest.approx(math.sqrt((0.004 / 16.8) ** 2 + (0.002 / 0.6) ** 2
                                             + (0.005 / math.sqrt(10.08)) ** 2))
    load_threshold, _ = study.kit_sigma(study.Device("pmos", 1.2, 0.5))
    assert load_threshold == pytest.approx(2.2 / math.sqrt(0.6))
    assert study.kit_sigma(study.Device("nmos", 0.6, 0.6, mult=4))[0] == pytest.approx(3.9 / math.sqrt(1.44))


def test_equivalent_sigma_adds_the_current_factor_through_id_over_gm():
    device = study.Device("pmos", 1.2, 0.5)
    threshold, factor = study.kit_sigma(device)
    assert study.equivalent_sigma(device) == pytest.approx(threshold)
    assert study.equivalent_sigma(device, 900.0) == pytest.approx(math.hypot(threshold, 900.0 * factor))


def test_sensitivities_against_the_reference_of_the_same_code():
    rows = [(None, 0, 0.0, 0.5), ("xpair.xm_in", 0, 4.0, 4.5), ("xpair.xm_ref", 0, 4.0, -3.5),
            (None, -3, 0.0, 6.0), ("xpair.xs_ref0", -3, 20.0, 5.0), (None, -3, 0.0, 6.125)]
    result, spread = study.sensitivities(rows)
    assert result["xpair.xm_in", 0] == pytest.approx(1.0)
    assert result["xpair.xm_ref", 0] == pytest.approx(-1.0)
    assert result["xpair.xs_ref0", -3] == pytest.approx(-0.05)
    assert spread == pytest.approx(0.125)
    with pytest.raises(study.StudyError):
        study.sensitivities([(None, 0, 0.0, 0.5), ("xpair.xs_in0", 3, 20.0, 1.0)])


def test_share_of_every_budgeted_device():
    assert study.share_of("xpair.xm_in") == "pair"
    assert study.share_of("xpair.xs_ref2") == "pair"
    assert study.share_of("xpair.xl_ref") == "load"
    assert study.share_of("xpair.xm_ref_bias") == "tail"
    assert study.share_of("xlatch.xm_tail") == "StrongARM"
    assert study.share_of("xsr.xnb2_r") == "SR latch"
    assert not study.is_budgeted("xpair.xtn_in0")
    assert not study.is_budgeted("xpair.xmn_cal")


# search and draws

def test_trim_search_known_codes():
    shift = linear_table(2.0)
    codes = study.trim_search(np.array([5.0, -5.0, 0.5, -0.5, 100.0, -100.0, 3.0, -13.0]), shift)
    assert list(codes) == [2, -2, 0, 0, 7, -7, 1, -6]


def test_trim_search_truncates_on_the_side_of_the_offset():
    rng = np.random.default_rng(1)
    offset = rng.uniform(-13.9, 13.9, 5000)
    shift = linear_table(2.0)
    residual = offset + shift[study.trim_search(offset, shift) + 7]
    assert np.all(np.sign(residual) * np.sign(offset) >= 0)
    assert np.all(np.abs(residual) < 2.0)


def test_trim_search_sees_the_slice_errors():
    shift = linear_table(2.0)
    errors_in = np.zeros((1, 3))
    errors_ref = np.zeros((1, 3))
    assert study.trim_search(np.array([4.5]), shift, errors_in, errors_ref)[0] == 2
    # the vin side's weight-2 slice falls 2 mV short, so code 3 no longer overcorrects 4.5 mV
    errors_in[0, 1] = 2.0
    assert study.trim_search(np.array([4.5]), shift, errors_in, errors_ref)[0] == 3


def test_slice_error_takes_the_enabled_slices_of_the_coded_side():
    errors_in = np.array([[1.0, 2.0, 4.0]] * 4)
    errors_ref = np.array([[10.0, 20.0, 40.0]] * 4)
    assert study.slice_error(np.array([5, -3, 0, -7]), errors_in, errors_ref) == pytest.approx([5.0, 30.0, 0.0, 70.0])


def test_draw_without_mismatch_in_the_slices():
    shifts = {temp: linear_table(2.0) * scale for temp, scale in (("27", 1.0), ("m40", 0.9), ("125", 1.2))}
    zero = {"27": 0.5, "m40": 0.25, "125": 1.0}
    slices = {"in": np.zeros(3), "ref": np.zeros(3)}
    draws = study.draw(np.random.default_rng(2), 20000, 3.0, zero, shifts, slices)
    untrimmed = draws["residual"] - 0.5 - shifts["27"][draws["code"] + 7]
    assert untrimmed.std() == pytest.approx(3.0, rel=0.03)
    assert draws["cold"] - draws["residual"] == pytest.approx(
        -0.25 - 0.1 * shifts["27"][draws["code"] + 7])
    assert draws["hot"] - draws["residual"] == pytest.approx(
        0.5 + 0.2 * shifts["27"][draws["code"] + 7])


def test_draw_matches_the_normal_tail_when_the_trim_cannot_move():
    shifts = {temp: np.zeros(15) for temp in ("27", "m40", "125")}
    zero = {"27": 0.0, "m40": 0.0, "125": 0.0}
    slices = {"in": np.zeros(3), "ref": np.zeros(3)}
    draws = study.draw(np.random.default_rng(3), 400_000, 2.0, zero, shifts, slices)
    expected = math.erfc(4.0 / 2.0 / math.sqrt(2))
    assert study.failure_chance(draws["residual"], 4.0) == pytest.approx(expected, rel=0.03)


def test_draw_slice_sigma_reaches_the_residual():
    # offsets far beyond the range, where the code is -7 or +7 whatever the slice errors
    shifts = {temp: linear_table(2.0) for temp in ("27", "m40", "125")}
    zero = {"27": 0.0, "m40": 0.0, "125": 0.0}
    quiet = study.draw(np.random.default_rng(4), 100_000, 1000.0, zero, shifts,
                       {"in": np.zeros(3), "ref": np.zeros(3)})
    noisy = study.draw(np.random.default_rng(4), 100_000, 1000.0, zero, shifts,
                       {"in": np.zeros(3), "ref": np.array([0.0, 0.0, 0.5])})
    far = np.abs(quiet["residual"]) > 10
    assert np.all(quiet["code"][far] == noisy["code"][far])
    difference = noisy["residual"] - quiet["residual"]
    assert difference[far & (noisy["code"] == -7)].std() == pytest.approx(0.5, rel=0.02)
    assert np.all(difference[far & (noisy["code"] == 7)] == 0)
    assert np.all(noisy["cold"] - noisy["residual"] == 0)


def test_draw_adds_the_held_drift():
    shifts = {temp: np.zeros(15) for temp in ("27", "m40", "125")}
    zero = {"27": 0.0, "m40": 0.0, "125": 0.0}
    slices = {"in": np.zeros(3), "ref": np.zeros(3)}
    draws = study.draw(np.random.default_rng(5), 200_000, 1.0, zero, shifts, slices,
                       {"m40": (0.0, 0.0, 0.5), "125": (0.25, 0.3, 0.0)})
    assert (draws["cold"] - draws["residual"]).std() == pytest.approx(0.5, rel=0.02)
    assert draws["hot"] == pytest.approx(0.25 + 1.3 * draws["residual"])


def test_search_agreement_fits_the_held_drift():
    from types import SimpleNamespace
    taps = np.repeat(study.TAPS, 20).astype(float)
    before = np.tile(np.linspace(-6, 6, 20), 7)
    shifts = {temp: [linear_table(2.0) * scale] * 7 for temp, scale in (("27", 1.0), ("m40", 0.9), ("125", 1.2))}
    code = study.trim_search(before, shifts["27"][0])
    after = before + shifts["27"][0][code + 7]
    data = {"tap": taps, "trim_code": code.astype(float), "offset_before_mv": before, "offset_after_mv": after,
            "offset_cold_mv": before + shifts["m40"][0][code + 7] - 0.1 * before + 0.2,
            "offset_hot_mv": before + shifts["125"][0][code + 7] + 0.3 * before}
    measured = SimpleNamespace(mismatch={"tt_1v20_27": data}, shifts={("tt_1v20_27", t): v for t, v in shifts.items()},
                               zero={("tt_1v20_27", t): np.zeros(7) for t in shifts})
    agree, total, fits = study.search_agreement(measured, "tt_1v20_27")
    assert (agree, total) == (140, 140)
    assert fits["m40"][1:] == pytest.approx((0.2, -0.1, 0.0), abs=1e-9)
    assert fits["125"][1:] == pytest.approx((0.0, 0.3, 0.0), abs=1e-9)
    assert fits["125"][0] == pytest.approx(0.3 * np.sqrt(np.mean(before ** 2)))


def test_failure_chance_and_run_failure():
    assert study.failure_chance(np.array([0.0, 4.5, -4.5, 3.9]), 4.0) == pytest.approx(0.5)
    assert study.run_failure([0.01, 0.01], samples=30) == pytest.approx(1 - 0.99 ** 60)
    assert study.run_failure([0.0, 0.02], samples=30) == pytest.approx(1 - 0.98 ** 30)
    with pytest.raises(study.StudyError):
        study.run_failure([1.5])


def test_worst_keeps_the_sign_in_either_order():
    assert study.worst([1.0, -3.0, 2.0]) == -3.0
    assert study.worst([2.0, -3.0, 1.0]) == -3.0
    assert study.worst([-1.0, 3.0]) == 3.0
    assert study.worst([3.0, -1.0, math.nan]) == 3.0
    with pytest.raises(study.StudyError):
        study.worst([math.nan])


def test_pooled_sigma_about_each_group_mean():
    values = np.array([1.0, 3.0, 11.0, 13.0])
    sigma, freedom = study.pooled_sigma(values, [1, 1, 2, 2])
    assert sigma == pytest.approx(math.sqrt(2.0)) and freedom == 2
    assert study.pooled_sigma(values[::-1], [2, 2, 1, 1])[0] == pytest.approx(math.sqrt(2.0))


def test_upper_sigma():
    assert study.upper_sigma(1.0, 29) == pytest.approx(math.sqrt(29 / 17.708), rel=0.005)


# readers

def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("q_now               =  1.2\nstep_mv = 2.5\ndelta_s2_xpair.xm_in_mv = 3.7\n")
    assert study.read_figures(path, ["step_mv", "delta_s2_xpair.xm_in_mv"]) == {
        "step_mv": 2.5, "delta_s2_xpair.xm_in_mv": 3.7}
    with pytest.raises(study.StudyError, match="no line"):
        study.read_figures(path, ["step_mv", "missing_mv"])
    path.write_text("step_mv = 2.5\nstep_mv = 2.6\n")
    with pytest.raises(study.StudyError, match="twice"):
        study.read_figures(path, ["step_mv"])
    path.write_text("step_mv = nan\n")
    with pytest.raises(study.StudyError):
        study.read_figures(path, ["step_mv"])
    path.write_text("step_mv = \n")
    with pytest.raises(study.StudyError):
        study.read_figures(path, ["step_mv"])
    with pytest.raises(study.StudyError):
        study.read_figures(tmp_path / "absent.log", ["step_mv"])


def test_parse_si():
    assert study.parse_si("16.8u") == pytest.approx(16.8)
    assert study.parse_si("600n") == pytest.approx(0.6)
    assert study.parse_si("1e-6") == pytest.approx(1.0)
    with pytest.raises(ValueError):
        study.parse_si("wide")


COMPARATOR = """* comparator
.subckt comparator vin tap clk q vdd vss
xpair vin tap d_in d_ref vdd vss cat_pair
xlatch clk d_in d_ref out_in out_ref vdd vss strongarm
.ends
.subckt cat_pair vin tap d_in d_ref vdd vss
Xm_in d_in g_in sp vss sg13_lv_nmos w=16.8u l=0.6u ng=28 m=1
Xl_in d_in vss vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
.ends
.subckt strongarm clk d_in d_ref out_in out_ref vdd vss
Xm_tail x_s clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends
"""


def test_read_devices(tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text(COMPARATOR)
    devices = study.read_devices(path)
    assert devices["xpair.xm_in"] == study.Device("nmos", 16.8, 0.6, 1)
    assert devices["xpair.xl_in"] == study.Device("pmos", 1.2, 0.5, 1)
    assert devices["xlatch.xm_tail"] == study.Device("nmos", 1.0, 0.13, 2)
    path.write_text(COMPARATOR.replace("sg13_lv_pmos w=1.2u", "sg13_lv_pmos q=1.2u"))
    with pytest.raises(study.StudyError):
        study.read_devices(path)
    path.write_text(COMPARATOR.replace("strongarm\n.ends", "strongarm_x\n.ends", 1))
    with pytest.raises(study.StudyError):
        study.read_devices(path)


def step_log(code, offset=0.0, unit=2.0, k=(0.9, 1.2)):
    lines = [f"code = {code}", "step: 41250 time points in 1 attempt"]
    for tap in study.TAPS:
        base = -unit * code + offset
        lines += [f"threshold_t{tap}_27_mv = {base}",
                  f"threshold_t{tap}_m40_mv = {k[0] * (base - offset) + offset - 0.5}",
                  f"threshold_t{tap}_125_mv = {k[1] * (base - offset) + offset + 0.5}",
                  f"dip_in_t{tap}_mv = 2.0", f"dip_ref_t{tap}_mv = 1.5", f"dip_diff_t{tap}_mv = 0.5"]
        if code:
            lines.append(f"track_t{tap}_mv = {0.25 + 0.01 * tap}")
    return "\n".join(lines) + "\n"


def test_read_step(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(step_log(-3))
    run = study.read_step(path, -3)
    assert run["27"] == pytest.approx(np.full(7, 6.0))
    assert run["m40"] == pytest.approx(np.full(7, 0.9 * 6.0 - 0.5))
    assert run["track"][-1] == pytest.approx(0.4)
    with pytest.raises(study.StudyError, match="code"):
        study.read_step(path, 3)
    path.write_text(step_log(-3).replace("track_t15_mv = 0.4\n", ""))
    with pytest.raises(study.StudyError):
        study.read_step(path, -3)
    path.write_text(step_log(-3))
    assert study.read_step(path, -3)["points"] == 41250


@pytest.mark.parametrize("line, message", [
    (None, "0 lines"),
    ("step: 41250 time points in 2 attempts", "2 attempts"),
    ("step: many time points in 1 attempt", "unreadable"),
    ("step: 41250 time points in 1 attempt\nstep: 41250 time points in 1 attempt", "2 lines"),
    ("step: 1 time points in 1 attempt", "1 time points"),
])
def test_read_points_refuses_a_missing_or_garbled_line(tmp_path, line, message):
    path = tmp_path / "run.log"
    text = step_log(-3).replace("step: 41250 time points in 1 attempt", line or "")
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_step(path, -3)


def test_read_points_takes_the_decks_own_line(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("sense: 901 time points in 1 attempt\nstep: 12 time points in 1 attempt\n")
    assert study.read_points(path, "sense") == 901
    assert study.read_points(path, "step") == 12
    with pytest.raises(study.StudyError):
        study.read_points(tmp_path / "absent.log", "step")


def sense_log(tap, group, offset=0.25, scale=1.0):
    """A sense run where each device's sensitivity is `scale` times a fixed value per path."""
    lines = [f"tap = {tap}", "sense: 901 time points in 1 attempt"] + [f"idgm_{device}_mv = {60.0 if 'xm_' in device else 900.0}"
                                for device in study.PREAMP_BIASED]
    devices = study.read_devices(ROOT / "build" / "netlist" / "comparator.spice")
    for index, (device, code) in enumerate(study.SENSE_GROUPS[group], start=1):
        label = device or "none"
        reference = offset - 2.0 * code
        if device is None:
            delta, threshold = 0.0, reference
        else:
            delta = 3 * study.kit_sigma(devices[device])[0]
            threshold = reference + scale * sense_value(device) * delta
        lines += [f"code_s{index}_{label} = {code}", f"delta_s{index}_{label}_mv = {delta}",
                  f"threshold_s{index}_{label}_mv = {threshold}"]
    return "\n".join(lines) + "\n"


def sense_value(device):
    if device in ("xpair.xm_in", "xpair.xm_ref"):
        return 1.0 if device.endswith("in") else -1.0
    if device.startswith("xpair.xs_"):
        return 0.05
    if device.startswith("xpair.xl_"):
        return 0.1
    if device.startswith("xlatch."):
        return 0.02
    return 0.0


def test_read_sense_checks_codes_and_moves(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(sense_log(1, 8))
    rows, idgm, points = study.read_sense(path, 1, 8)
    assert points == 901
    assert rows[0] == (None, -3, 0.0, pytest.approx(6.25))
    assert rows[1][0] == "xpair.xs_ref0" and rows[1][1] == -3
    assert idgm["xpair.xl_in"] == 900.0
    with pytest.raises(study.StudyError, match="tap"):
        study.read_sense(path, 15, 8)
    path.write_text(sense_log(1, 8).replace("code_s2_xpair.xs_ref0 = -3", "code_s2_xpair.xs_ref0 = 3"))
    with pytest.raises(study.StudyError, match="code"):
        study.read_sense(path, 1, 8)
    path.write_text(sense_log(1, 8).replace("delta_s1_none_mv = 0.0", "delta_s1_none_mv = 1.0"))
    with pytest.raises(study.StudyError):
        study.read_sense(path, 1, 8)


# the trim runs and the csv

def write_run(folder, corner, samples=30, broken=None, blank=None, values=True):
    spec = folder / "spec"
    (spec / "trim").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for sample in range(1, samples + 1):
        run = spec / "trim" / f"{corner}_temp_27_sample_{sample}"
        run.mkdir()
        lines = ["Circuit: akacat trim"]
        if sample == blank:
            lines.append("trim: a bisection left its widest window no figure is printed")
        else:
            for tap in study.TAPS:
                lines += [f"trim_code_t{tap} = -1",
                          f"offset_before_t{tap}_mv = {sample * 0.25 - 4 + 0.01 * tap}",
                          f"offset_after_t{tap}_mv = -1.375",
                          f"offset_cold_t{tap}_mv = {-1.625 - 0.01 * tap}",
                          f"offset_hot_t{tap}_mv = -0.875"]
            if broken == sample:
                lines[3] = "offset_before_t1_mv = oops"
            worst = {"offset_untrimmed": max((sample * 0.25 - 4 + 0.01 * t for t in study.TAPS), key=abs),
                     "offset_trimmed": -1.375, "offset_held_cold": -1.625 - 0.15, "offset_held_hot": -0.875}
            for row, value in worst.items():
                rows.append(f"{row},{corner} temp=27 sample {sample},{value:g},mV,schematic")
        (run / "run.log").write_text("\n".join(lines) + "\n")
    if values:
        (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def write_runs(tmp_path, **options):
    return [f"{corner}={write_run(tmp_path / corner, corner, **options.get(corner, {}))}"
            for corner in study.CORNERS]


def test_mismatch_csv_round_trip(tmp_path):
    output = tmp_path / "mismatch.csv"
    runs = write_runs(tmp_path, ss_1v08_125={"blank": 4})
    assert mismatch.main(runs + ["--output", str(output)]) == 0
    assert output.read_text().startswith("# generated by budget/mismatch.py from ")
    data = study.read_mismatch(output)
    tt = data["tt_1v20_27"]
    assert tt["offset_before_mv"].size == 210
    assert tt["offset_before_mv"][(tt["sample"] == 2) & (tt["tap"] == 15)] == pytest.approx([-3.35])
    ss = data["ss_1v08_125"]
    assert np.all(np.isnan(ss["offset_after_mv"][ss["sample"] == 4]))
    assert np.sum(np.isnan(ss["trim_code"])) == 7


def test_mismatch_reads_the_seven_tap_bench(tmp_path):
    folder = write_run(tmp_path, "ff_1v32_m40")
    spec = folder / "spec"
    (spec / "trim").rename(spec / "trim_seven")
    for run in (spec / "trim_seven").iterdir():
        run.rename(run.with_name(run.name.replace("_temp_27", "")))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    runs = mismatch.read_run(folder, "ff_1v32_m40", 30)
    assert runs[2][15]["offset_before"] == pytest.approx(-3.35)
    assert sorted(runs) == list(range(1, 31))


def test_mismatch_needs_every_finished_run(tmp_path):
    output = tmp_path / "mismatch.csv"
    runs = write_runs(tmp_path, ff_1v32_m40={"values": False})
    assert mismatch.main(runs + ["--output", str(output)]) == 1
    assert not output.exists()
    assert mismatch.main(runs[:2] + ["--output", str(output)]) == 1
    assert mismatch.main([f"tt_1v20_27={tmp_path / 'absent'}"] + runs[1:] + ["--output", str(output)]) == 1
    assert not output.exists()


def test_mismatch_refuses_a_missing_sample(tmp_path):
    with pytest.raises(mismatch.RunError):
        mismatch.read_run(write_run(tmp_path, "tt_1v20_27", samples=29), "tt_1v20_27", 30)


def test_mismatch_refuses_a_garbled_log(tmp_path):
    with pytest.raises(mismatch.RunError, match="not a number"):
        mismatch.read_run(write_run(tmp_path, "tt_1v20_27", broken=7), "tt_1v20_27", 30)


def test_mismatch_refuses_a_silent_log(tmp_path):
    folder = write_run(tmp_path, "tt_1v20_27")
    (folder / "spec" / "trim" / "tt_1v20_27_temp_27_sample_5" / "run.log").write_text("Circuit: akacat trim\n")
    with pytest.raises(mismatch.RunError, match="did not finish"):
        mismatch.read_run(folder, "tt_1v20_27", 30)


def test_mismatch_checks_the_runs_own_worst(tmp_path):
    folder = write_run(tmp_path, "tt_1v20_27")
    run = mismatch.read_run(folder, "tt_1v20_27", 30)
    mismatch.check_values(folder, "tt_1v20_27", run)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("offset_held_cold,tt_1v20_27 temp=27 sample 3,-1.775",
                                             "offset_held_cold,tt_1v20_27 temp=27 sample 3,-1.625"))
    with pytest.raises(mismatch.RunError, match="sample 3"):
        mismatch.check_values(folder, "tt_1v20_27", run)


def test_mismatch_accepts_a_run_that_signoff_left_unmeasured(tmp_path):
    folder = write_run(tmp_path, "tt_1v20_27", blank=6)
    path = folder / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    run = mismatch.read_run(folder, "tt_1v20_27", 30)
    assert run[6] is None
    mismatch.check_values(folder, "tt_1v20_27", run)
    path.write_text("row,where,value,unit,netlist\noffset_trimmed,tt_1v20_27 temp=27 sample 6,1.5,mV,schematic\n")
    with pytest.raises(mismatch.RunError, match="no figure"):
        mismatch.check_values(folder, "tt_1v20_27", run)


def good_csv(tmp_path):
    output = tmp_path / "mismatch.csv"
    assert mismatch.main(write_runs(tmp_path) + ["--output", str(output)]) == 0
    return output


def write_nominal_run(folder, corner, before=0.5, silent=False):
    run = folder / "spec" / "trim_seven" / corner
    run.mkdir(parents=True)
    lines = ["Circuit: akacat trim"]
    if silent:
        lines.append("trim: a bisection left its widest window no figure is printed")
    for tap in study.TAPS if not silent else ():
        lines += [f"trim_code_t{tap} = 0", f"offset_before_t{tap}_mv = {before}",
                  f"offset_after_t{tap}_mv = {before}", f"offset_cold_t{tap}_mv = {before}",
                  f"offset_hot_t{tap}_mv = {before}"]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return folder


def good_nominal_csv(tmp_path, before=0.5):
    output = tmp_path / "nominal.csv"
    runs = [f"{corner}={write_nominal_run(tmp_path / corner, corner, before)}" for corner in study.CORNERS]
    assert mismatch.main(runs + ["--samples", "0", "--output", str(output)]) == 0
    return output


def test_nominal_runs_are_kept_as_sample_zero(tmp_path):
    output = good_nominal_csv(tmp_path, before=-1.75)
    assert "without mismatch, kept as sample 0" in output.read_text().splitlines()[0]
    data = study.read_mismatch(output, samples=0)
    assert list(data["ff_1v32_m40"]["sample"]) == [0] * 7
    assert data["ff_1v32_m40"]["offset_before_mv"] == pytest.approx(np.full(7, -1.75))
    with pytest.raises(study.StudyError):
        study.read_mismatch(output)


def test_nominal_run_that_printed_nothing_or_is_missing_fails(tmp_path):
    folder = write_nominal_run(tmp_path / "silent", "tt_1v20_27", silent=True)
    with pytest.raises(mismatch.RunError, match="printed no figure"):
        mismatch.read_run(folder, "tt_1v20_27", 0)
    with pytest.raises(mismatch.RunError, match="no run without mismatch"):
        mismatch.read_run(folder, "ss_1v08_125", 0)


def test_code_zero_takes_the_drawn_comparator_at_27_c_and_the_drift_of_the_step_runs():
    nominal = {"tap": np.array(study.TAPS, dtype=float), "offset_before_mv": np.full(7, -1.75)}
    drift = {"m40": np.full(7, -0.25), "27": np.full(7, -0.125), "125": np.full(7, 0.125)}
    zero = study.code_zero(nominal, drift)
    assert zero["27"] == pytest.approx(np.full(7, -1.75))
    assert zero["m40"] == pytest.approx(np.full(7, -1.875))
    assert zero["125"] == pytest.approx(np.full(7, -1.5))
    # taps given in another order land on their own taps
    shuffled = {"tap": np.array(study.TAPS[::-1], dtype=float), "offset_before_mv": np.arange(7.0)}
    assert study.code_zero(shuffled, drift)["27"] == pytest.approx(np.arange(7.0)[::-1])
    with pytest.raises(study.StudyError):
        study.code_zero({"tap": nominal["tap"], "offset_before_mv": np.full(7, math.nan)}, drift)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], "corner,sample,tap,code"] + lines[2:],
    lambda lines: lines[:5] + ["tt_1v20_27,1,8,-1,x,-1.375,-1.625,-0.875"] + lines[6:],
    lambda lines: lines[:5] + ["tt_1v20_27,1,8,-1,nan,-1.375,-1.625,-0.875"] + lines[6:],
    lambda lines: lines[:5] + ["tt_9v99_27,1,8,-1,1,-1.375,-1.625,-0.875"] + lines[6:],
    lambda lines: lines[:5] + ["tt_1v20_27,1,8,,,,,"] + lines[6:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:5] + [lines[5].replace(",-1,", ",0.5,", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5] + ",1"] + lines[6:],
])
def test_read_mismatch_refuses_garbled_files(tmp_path, edit):
    path = good_csv(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(study.StudyError):
        study.read_mismatch(path)


def test_read_mismatch_refuses_a_missing_file(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_mismatch(tmp_path / "absent.csv")


def test_committed_csv_reads_and_names_its_runs():
    path = ROOT / "budget" / "mismatch.csv"
    data = study.read_mismatch(path)
    first = path.read_text().splitlines()[0]
    for corner in study.CORNERS:
        assert corner in first
        assert data[corner]["tap"].size == 210


# the whole study on made-up runs

def write_build(folder, scale=1.0):
    for label, code in study.STEP_CODES.items():
        for corner in study.CORNERS:
            run = folder / "step" / corner / label
            run.mkdir(parents=True)
            (run / "run.log").write_text(step_log(code, offset=0.5))
    for corner in study.CORNERS:
        for tap in study.END_TAPS:
            for group in study.SENSE_GROUPS:
                run = folder / "sense" / corner / f"t{tap}_g{group}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(sense_log(tap, group, scale=scale))
    for corner in study.CORNERS:
        run = folder / "ladder" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(ladder_log(corner))
    for corner in study.SIGNOFF_CORNERS:
        for label, overdrive in study.OVERDRIVES_MV.items():
            run = folder / "decision" / corner / label
            run.mkdir(parents=True)
            (run / "run.log").write_text(decision_log(corner, overdrive))


def test_measured_combines_the_runs(tmp_path):
    write_build(tmp_path / "build")
    measured = study.Measured(tmp_path / "build", good_csv(tmp_path / "runs"), ROOT / "build" / "netlist")
    table = measured.table["tt_1v20_27", "27"]
    assert table[0] == pytest.approx(2.0 * np.arange(1, 8))
    assert measured.ratio["ff_1v32_m40", "125"] == pytest.approx(np.full(7, -1.0))
    assert study.temperature_factor(measured.table["ss_1v08_125", "125"], table) == pytest.approx(np.full(7, 1.2))
    assert measured.zero["tt_1v20_27", "m40"] == pytest.approx(np.full(7, 0.0))
    assert measured.sensitivity["tt_1v20_27", 1]["xpair.xm_ref", 0] == pytest.approx(-1.0)
    assert measured.sensitivity["tt_1v20_27", 15]["xpair.xs_in2", 4] == pytest.approx(0.05)

    devices = measured.devices
    contributions = measured.contributions("tt_1v20_27", 1)
    main = study.equivalent_sigma(devices["xpair.xm_in"], 60.0)
    assert contributions["xpair.xm_in"] == pytest.approx(main)
    assert contributions["xpair.xl_ref"] == pytest.approx(0.1 * study.equivalent_sigma(devices["xpair.xl_ref"], 900.0))
    assert contributions["xpair.xs_in0"] == pytest.approx(0.05 * study.kit_sigma(devices["xpair.xs_in0"])[0])
    assert contributions["xsr.xpa_q"] == 0.0
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    assert measured.sensitivity_sigma("tt_1v20_27")[1][0] == pytest.approx(total)

    slices = measured.slice_sigmas("tt_1v20_27")
    expected = 0.05 * study.equivalent_sigma(devices["xpair.xs_ref2"], 60.0)
    assert slices["ref"][3, 2] == pytest.approx(expected)

    sigma, freedom = measured.measured_sigma("tt_1v20_27")
    assert freedom == 7 * 29
    assert sigma == pytest.approx(np.std(0.25 * np.arange(1, 31), ddof=1))


def test_measured_sensitivity_follows_a_doubled_shift(tmp_path):
    write_build(tmp_path / "one")
    write_build(tmp_path / "two", scale=2.0)
    csv = good_csv(tmp_path / "runs")
    one = study.Measured(tmp_path / "one", csv, ROOT / "build" / "netlist")
    two = study.Measured(tmp_path / "two", csv, ROOT / "build" / "netlist")
    assert two.sensitivity_sigma("ff_1v32_m40")[1][1] == pytest.approx(2 * one.sensitivity_sigma("ff_1v32_m40")[1][1])


def test_measured_refuses_a_move_that_is_not_three_kit_sigmas(tmp_path):
    write_build(tmp_path / "build")
    path = tmp_path / "build" / "sense" / "ss_1v08_125" / "t15_g1" / "run.log"
    text = path.read_text()
    move = re.search(r"delta_s2_xpair.xm_in_mv = (\S+)", text).group(1)
    path.write_text(text.replace(f"delta_s2_xpair.xm_in_mv = {move}", f"delta_s2_xpair.xm_in_mv = {2 * float(move)}"))
    with pytest.raises(study.StudyError, match="xm_in"):
        study.Measured(tmp_path / "build", good_csv(tmp_path / "runs"), ROOT / "build" / "netlist")


def test_measured_counts_the_time_points_of_every_run(tmp_path):
    write_build(tmp_path / "build")
    path = tmp_path / "build" / "step" / "ff_1v32_m40" / "m2" / "run.log"
    path.write_text(path.read_text().replace("41250 time points", "52000 time points"))
    measured = study.Measured(tmp_path / "build", good_csv(tmp_path / "runs"), ROOT / "build" / "netlist")
    assert len(measured.points["step"]) == 27 and len(measured.points["sense"]) == 54
    assert max(measured.points["step"]) == 52000 and min(measured.points["step"]) == 41250
    path.write_text(path.read_text().replace("in 1 attempt", "in 2 attempts"))
    with pytest.raises(study.StudyError, match="attempts"):
        study.Measured(tmp_path / "build", good_csv(tmp_path / "runs2"), ROOT / "build" / "netlist")


def test_measured_refuses_a_missing_run(tmp_path):
    write_build(tmp_path / "build")
    (tmp_path / "build" / "step" / "ff_1v32_m40" / "m4" / "run.log").unlink()
    with pytest.raises(study.StudyError):
        study.Measured(tmp_path / "build", good_csv(tmp_path / "runs"), ROOT / "build" / "netlist")


def plant(csv, planted):
    """Set figures of mismatch.csv by (corner, sample, tap, column)."""
    lines = csv.read_text().splitlines()
    for (corner, sample, tap, column), value in planted.items():
        index = study.MISMATCH_COLUMNS.index(column)
        for number, line in enumerate(lines):
            fields = line.split(",")
            if fields[:3] == [corner, str(sample), str(tap)]:
                fields[index] = f"{value:g}"
                lines[number] = ",".join(fields)
                break
        else:
            raise AssertionError(f"no row for {corner} sample {sample} tap {tap}")
    csv.write_text("\n".join(lines) + "\n")


def run_study(tmp_path, kick_shifts=None, planted=None):
    csv = good_csv(tmp_path / "runs")
    plant(csv, planted or {})
    kick_csv = good_kick_csv(tmp_path / "kick", kick_shifts)
    return study.main(["--build", str(tmp_path / "build"), "--mismatch", str(csv), "--kick", str(kick_csv),
                       "--nominal", str(good_nominal_csv(tmp_path / "nominal")),
                       "--netlist", str(ROOT / "build" / "netlist"), "--draws", "2000"])


def test_study_prints_every_table(tmp_path, capsys):
    write_build(tmp_path / "build")
    assert run_study(tmp_path) == 0
    out = capsys.readouterr().out
    for title in ("## Error budget", "### Ladder", "### Kickback", "### Metastability", "## Trim step",
                  "## Step from code 3 to code 4", "## Untrimmed offset", "## Offset split",
                  "## Gate tracking", "## Trim failures"):
        assert title in out
    assert out.index("## Error budget") < out.index("## Trim step")
    assert "| offset_held_cold | all three | 8 |" in out
    assert "step runs 41250 to 41250 time points (27 runs), sense runs 901 to 901 time points (54 runs)" in out


def test_study_prints_the_four_shares_and_their_sums(tmp_path, capsys):
    write_build(tmp_path / "build")
    assert run_study(tmp_path) == 0
    out = capsys.readouterr().out
    rows = {}
    for line in out.splitlines():
        if line.startswith("| "):
            rows.setdefault(line.split(" | ")[0].lstrip("| "), line)
    assert rows["residual offset after the trim"] == (
        "| residual offset after the trim | 1.38 | offset_trimmed, tt_1v20_27, tap 1, sample 1 | 1.77 | "
        "offset_held_cold, tt_1v20_27, tap 15, sample 1 |")
    assert rows["ladder mismatch"] == (
        "| ladder mismatch | 1.51 | ss_1v08_125 at 27 C, tap 2, sample 4 | 2.03 | ff_1v32_m40 at -40 C, tap 14, sample 9 |")
    assert rows["kickback"] == "| kickback | 1.04 | tt_1v20_27, comparator 1 | 1.61 | ss_1v08_m40, comparator 8 |"
    assert rows["metastability"] == "| metastability | 0.50 | tt_1v20_27, tap 15, falling | 1.00 | ss_1v08_125, tap 15, falling |"
    assert rows["worst-case sum, upper bound, not judged"] == (
        "| worst-case sum, upper bound, not judged | 4.43 | within the 6.25 mV limit | 6.42 | "
        "within the 12.5 mV limit |")
    rss = math.sqrt(1.375 ** 2 + 1.512 ** 2 + 1.04 ** 2 + 0.5 ** 2)
    assert rows["root-sum-square, for comparison"].startswith(f"| root-sum-square, for comparison | {rss:.2f} |")
    for name in ("budget/ladder.sp", "benches/decision.sp", "trim bench, 30 samples a corner", "kick bench without mismatch"):
        assert name in out


def test_study_does_not_judge_the_worst_case_sum(tmp_path, capsys):
    write_build(tmp_path / "build")
    shifts = dict(KICK_SHIFTS, tt_1v20_27={1: -3.0, 8: 0.2, 15: -0.5})
    assert run_study(tmp_path, shifts) == 0
    out = capsys.readouterr().out
    assert ("| worst-case sum, upper bound, not judged | 6.39 | above the 6.25 mV limit | 7.81 | "
            "within the 12.5 mV limit |") in out
    # tap 1 at tt: -1.375 - 0.5 - 3.0 + 0.1 - 0.5
    assert "| 27 C | -5.28 | tt_1v20_27 | 1 | 1 | 27 | -1.375 | +0.500 | -3.000 | +0.100 | -0.500 | 6.25 | met |" in out


def test_study_judges_the_combined_error(tmp_path, capsys):
    write_build(tmp_path / "build")
    planted = {("tt_1v20_27", 5, 8, "offset_hot_mv"): 6.0}
    assert run_study(tmp_path, planted=planted) == 0
    out = capsys.readouterr().out
    # 6.0 less z at 125 C (1.0), kick 0.2 at tap 8, ladder 0, and the 0.5 mV band of tt
    assert "| -40 to 125 C | +5.70 | tt_1v20_27 | 8 | 5 | 125 | +6.000 | +1.000 | +0.200 | +0.000 | +0.500 | 12.5 | met |" in out
    assert "| tt_1v20_27 | 8 | +0.000 | +0.500 | +1.000 | +0.200 |" in out


def test_study_fails_when_the_combined_error_misses(tmp_path, capsys):
    write_build(tmp_path / "build")
    planted = {("ff_1v32_m40", 7, 15, "offset_after_mv"): -4.5}
    assert run_study(tmp_path, planted=planted) == 1
    captured = capsys.readouterr()
    # -4.5 - 0.5 - 1.3 - 0.1 and a band of 5 mV e^-16
    assert "| 27 C | -6.40 | ff_1v32_m40 | 15 | 7 | 27 | -4.500 | +0.500 | -1.300 | -0.100 | -5.6e-07 | 6.25 | missed |" in captured.out
    assert "| -40 to 125 C | -6.40 | ff_1v32_m40 | 15 | 7 | 27 |" in captured.out
    assert "## Trim step" in captured.out
    assert "misses its limit" in captured.err


@pytest.mark.parametrize("remove", [
    "ladder/ss_1v08_125/run.log", "decision/ss_1v08_m40/1mv/run.log", "decision/tt_1v20_27/5mv/run.log",
    "step/tt_1v20_27/0/run.log", "step/ff_1v32_m40/0/run.log"])
def test_study_fails_without_a_budget_run(tmp_path, capsys, remove):
    write_build(tmp_path / "build")
    (tmp_path / "build" / remove).unlink()
    assert run_study(tmp_path) == 1
    assert "## Error budget" not in capsys.readouterr().out


def test_study_prints_the_budget_when_a_step_run_failed(tmp_path, capsys):
    write_build(tmp_path / "build")
    path = tmp_path / "build" / "step" / "ff_1v32_m40" / "m2" / "run.log"
    path.write_text("code = -2\nstep: the transient did not stop within 0.5 ns past its read time, "
                    "no figure is printed\nstep: 2421 time points in 1 attempt\n")
    assert run_study(tmp_path) == 1
    captured = capsys.readouterr()
    assert "| worst-case sum, upper bound, not judged | 4.43 |" in captured.out
    assert "| 27 C | -3.98 | ss_1v08_125 | 1 | 1 | 27 |" in captured.out
    assert "## Trim step" not in captured.out
    assert "step/ff_1v32_m40/m2/run.log: no line for" in captured.err


def test_study_fails_on_a_failed_step_run_at_code_0(tmp_path, capsys):
    write_build(tmp_path / "build")
    path = tmp_path / "build" / "step" / "ss_1v08_125" / "0" / "run.log"
    path.write_text("code = 0\nstep: a bisection left its widest window, no figure is printed\n"
                    "step: 3120 time points in 1 attempt\n")
    assert run_study(tmp_path) == 1
    captured = capsys.readouterr()
    assert "## Error budget" not in captured.out
    assert "step/ss_1v08_125/0/run.log: no line for" in captured.err


def test_study_fails_without_a_kick_corner(tmp_path, capsys):
    write_build(tmp_path / "build")
    csv = good_csv(tmp_path / "runs")
    kick_csv = good_kick_csv(tmp_path / "kick")
    lines = [line for line in kick_csv.read_text().splitlines() if not line.startswith("ff_1v32_m40,")]
    kick_csv.write_text("\n".join(lines) + "\n")
    assert study.main(["--build", str(tmp_path / "build"), "--mismatch", str(csv), "--kick", str(kick_csv),
                       "--nominal", str(good_nominal_csv(tmp_path / "nominal")),
                       "--netlist", str(ROOT / "build" / "netlist"), "--draws", "2000"]) == 1
    captured = capsys.readouterr()
    assert "## Error budget" not in captured.out
    assert "ff_1v32_m40 needs comparators" in captured.err


def test_study_fails_on_a_sample_without_figure(tmp_path, capsys):
    write_build(tmp_path / "build")
    csv = good_csv(tmp_path / "runs")
    lines = [re.sub(r"^(ss_1v08_125,4,\d+),.*$", r"\1,,,,,", line) for line in csv.read_text().splitlines()]
    csv.write_text("\n".join(lines) + "\n")
    kick_csv = good_kick_csv(tmp_path / "kick")
    assert study.main(["--build", str(tmp_path / "build"), "--mismatch", str(csv), "--kick", str(kick_csv),
                       "--nominal", str(good_nominal_csv(tmp_path / "nominal")),
                       "--netlist", str(ROOT / "build" / "netlist"), "--draws", "2000"]) == 1
    captured = capsys.readouterr()
    assert "## Error budget" not in captured.out
    assert "ss_1v08_125, tap 1, sample 4: no figure" in captured.err


def test_study_fails_without_its_inputs(tmp_path):
    assert study.main(["--build", str(tmp_path), "--mismatch", str(tmp_path / "absent.csv"),
                       "--netlist", str(ROOT / "build" / "netlist")]) == 1


def test_study_fails_without_the_kick_file(tmp_path, capsys):
    write_build(tmp_path / "build")
    csv = good_csv(tmp_path / "runs")
    assert study.main(["--build", str(tmp_path / "build"), "--mismatch", str(csv), "--kick",
                       str(tmp_path / "absent.csv"), "--nominal", str(good_nominal_csv(tmp_path / "nominal")),
                       "--netlist", str(ROOT / "build" / "netlist")]) == 1
    assert "absent.csv" in capsys.readouterr().err


def test_study_fails_without_the_runs_without_mismatch(tmp_path, capsys):
    write_build(tmp_path / "build")
    csv = good_csv(tmp_path / "runs")
    kick_csv = good_kick_csv(tmp_path / "kick")
    assert study.main(["--build", str(tmp_path / "build"), "--mismatch", str(csv), "--kick", str(kick_csv),
                       "--nominal", str(tmp_path / "absent_nominal.csv"),
                       "--netlist", str(ROOT / "build" / "netlist")]) == 1
    assert "absent_nominal.csv" in capsys.readouterr().err


# decks against the trim bench, the netlists and the signoff corners

def body(text, start, end):
    lines = text.split(start, 1)[1].split(end, 1)[0].splitlines()
    return [line.strip() for line in lines if line.strip() and not line.startswith("*")]


# the trim bench at the budget's seven taps, as make trim-seven writes it
_model_spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
_model = importlib.util.module_from_spec(_model_spec)
_model_spec.loader.exec_module(_model)
BENCH = _model.trim_deck(study.TAPS, 27, 4)


def test_step_deck_holds_the_bench_netlist():
    deck = (ROOT / "budget" / "step.sp").read_text()
    assert body(deck, "vsup avdd 0 {vdd}", "* the latch starts low") == \
        body(BENCH, "vsup avdd 0 {vdd}", "* the latch starts low")


def bench_tap_lines(tap):
    return [line.strip() for line in BENCH.splitlines()
            if re.match(rf"^(vt|xrt|xct|vv|rv|cv|xc|xl){tap} ", line) or re.match(rf"^ve{tap}_", line)]


def test_sense_deck_copies_the_bench_networks_at_taps_1_and_15():
    deck = (ROOT / "budget" / "sense.sp").read_text()
    assert body(deck, "vsup avdd 0 {vdd}", "vt1 ") == body(BENCH, "vsup avdd 0 {vdd}", "vt1 ")
    for tap in study.END_TAPS:
        expected = []
        for line in bench_tap_lines(tap):
            line = re.sub(rf"\b(vt|xrt|xct|vv|rv|cv|xc|xl|ts|tap|vs|vin|q|ql){tap}\b", r"\g<1>K", line)
            line = re.sub(rf"\b(ve|e){tap}_", r"\g<1>K_", line)
            line = line.replace(f"{{vrefn+{tap}*lsb}}", "{vrefn+TAP*lsb}")
            line = re.sub(r"l=\{(\d+)/2\*r_seg_l\}", lambda m: f"l={{{int(m.group(1)) / 2:g}*r_seg_l}}", line)
            expected.append(line)
        for slot in range(1, 8):
            lines = []
            for line in deck.splitlines():
                if re.match(rf"^(vt|xrt|xct|vv|rv|cv|xc|xl){slot} ", line) or re.match(rf"^ve{slot}_", line):
                    line = re.sub(rf"\b(vt|xrt|xct|vv|rv|cv|xc|xl|ts|tap|vs|vin|q|ql){slot}\b", r"\g<1>K", line.strip())
                    line = re.sub(rf"\b(ve|e){slot}_", r"\g<1>K_", line)
                    line = line.replace("{vrefn+tap*lsb}", "{vrefn+TAP*lsb}")
                    line = line.replace("{tap*(16-tap)/2*r_seg_l}", f"{{{tap * (16 - tap) / 2:g}*r_seg_l}}")
                    lines.append(line)
            assert lines == expected, f"slot {slot} at tap {tap}"


@pytest.mark.parametrize("name", ["step.sp", "sense.sp"])
def test_decks_run_the_trial_of_the_trim_bench(name):
    deck = (ROOT / "budget" / name).read_text()
    options = re.findall(r"^\.options .*$", deck, re.M)
    assert options == [".options reltol=1e-4 method=gear"]
    for line in ("set num_threads=1", "let period = 5e-9", "let t_read = 3.2e-9", "tran 100p 2u", "resume",
                 "delete all", "stop when time > $&t_stop", "let t_stop = cycle * period + t_read",
                 "let late = 0.5e-9", "let max_rounds = 4", "let above[i] = x gt vh / 2",
                 "if time[n_read] lt t_stop or time[n_read] gt t_stop + late"):
        assert re.search(rf"^\s*{re.escape(line)}\s*$", BENCH, re.M), line
        assert re.search(rf"^\s*{re.escape(line)}\s*$", deck, re.M), line
    # the budget keeps seven steps in every window where the bench sizes each phase's own
    assert re.search(r"^\s*let steps = 7\s*$", deck, re.M)
    assert body(deck, "let live = 1 - done", "if vecmax(rounds)") == \
        body(BENCH.replace("counts[phase]", "steps"), "let live = 1 - done", "if vecmax(rounds)")
    again = r"^\s*(option (?:reltol|method|trtol)=\S+)\s*$"
    assert set(re.findall(again, deck, re.M)) == set(re.findall(again, BENCH, re.M)) == set()
    deck_name = name.removesuffix(".sp")
    assert re.search(rf"^echo {deck_name}: \$&points time points in 1 attempt$", deck, re.M)
    assert "stop when time =" not in deck and "retried" not in deck


@pytest.mark.parametrize("name, outputs", [("step.sp", study.TAPS), ("sense.sp", range(1, 8))])
def test_decks_start_every_latch_low(name, outputs):
    deck = (ROOT / "budget" / name).read_text()
    comparators = {line.split()[11] for line in deck.splitlines() if re.match(r"xc\d+ .* comparator$", line)}
    held = set(re.findall(r"v\((q\d+)\)=0", "".join(re.findall(r"^\.ic .*$", deck, re.M))))
    assert comparators == {f"q{n}" for n in outputs} == held


def test_sense_groups_match_the_deck_and_cover_the_netlist():
    deck = (ROOT / "budget" / "sense.sp").read_text()
    devices = study.read_devices(ROOT / "build" / "netlist" / "comparator.spice")
    groups = re.findall(r"^if group = (\d+)\n\s+set moves = \( (.*) \)\n\s+set kinds = \( (.*) \)\n"
                        r"\s+set codes = \( (.*) \)", deck, re.M)
    assert [int(group) for group, *_ in groups] == list(study.SENSE_GROUPS)
    for group, moves, kinds, codes in groups:
        expected = study.SENSE_GROUPS[int(group)]
        assert [None if move == "none" else move for move in moves.split()] == [d for d, _ in expected]
        assert [int(code) for code in codes.split()] == [c for _, c in expected]
        for move, kind in zip(moves.split(), kinds.split()):
            assert kind == ("0" if move == "none" else "1" if devices[move].kind == "nmos" else "2")
    moved = {device for slots in study.SENSE_GROUPS.values() for device, _ in slots if device}
    assert moved == {device for device in devices if study.is_budgeted(device)}
    assert set(study.PREAMP_BIASED) <= moved


def test_step_deck_runs_every_budget_code():
    makefile = (ROOT / "budget" / "budget.mk").read_text()
    codes = re.search(r"^budget_codes := (.*)$", makefile, re.M).group(1).split()
    assert codes == list(study.STEP_CODES)
    groups = re.search(r"^budget_groups := (.*)$", makefile, re.M).group(1).split()
    assert groups == [f"g{group}" for group in study.SENSE_GROUPS]
    sides = re.search(r"^budget_sides := (.*)$", makefile, re.M).group(1).split()
    assert sides == [f"t{tap}" for tap in study.END_TAPS]


def test_budget_corners_are_those_of_the_signoff_limits():
    makefile = (ROOT / "budget" / "budget.mk").read_text()
    limits = tomllib.loads((ROOT / "signoff" / "akacat.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    trim = next(spec for spec in limits["spec"] if spec["name"] == "offset_trimmed")
    assert tuple(trim["corners"]) == study.CORNERS
    assert re.search(r"^budget_corners := (.*)$", makefile, re.M).group(1).split() == list(study.CORNERS)
    for name in study.CORNERS:
        corner = corners[name]
        setting = lambda key: re.search(rf"^budget_{key}_{name} := (.*)$", makefile, re.M).group(1)
        assert setting("mos") == corner["process"]
        assert setting("passive") == corner.get("res", "typ") == corner.get("cap", "typ")
        assert float(setting("vdd")) == corner["vdd"]
        assert corner["params"] == {"vrefp": 1.05, "vrefn": 0.65}
    limits_by_row = {spec["name"]: spec for spec in limits["spec"]}
    for row, _, _, limit in study.ROWS:
        assert limits_by_row[row]["max"] == limit == -limits_by_row[row]["min"]
        assert limits_by_row[row]["samples"] == study.SAMPLES


def test_kit_mismatch_constants_are_the_kits():
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    text = library.read_text()
    value = lambda name: float(re.search(rf"^\.param {name}\s*=\s*(\S+)", text, re.M).group(1))
    for kind in ("nmos", "pmos"):
        assert value(f"sg13g2_lv_{kind}_delvto_mm") * 1e3 == pytest.approx(study.KIT[kind]["delvto"])
        assert value(f"sg13g2_lv_{kind}_factuo_mm") * 1e2 == pytest.approx(study.KIT[kind]["factuo"])
        assert value(f"sg13g2_lv_{kind}_dw_mm") * 1e6 == pytest.approx(study.SIGMA_W_UM)
        assert value(f"sg13g2_lv_{kind}_dl_mm") * 1e6 == pytest.approx(study.SIGMA_L_UM)


# error budget inputs

LADDER_PLANTED = {("ss_1v08_125", "27", 4, 2): -1.512, ("ff_1v32_m40", "m40", 9, 14): 2.031}


def ladder_log(corner, samples=30, planted=None):
    planted = LADDER_PLANTED if planted is None else planted
    lines = ["Circuit: akacat budget ladder", f"samples = {samples}"]
    for sample in range(1, samples + 1):
        for temp in ("27", "m40", "125"):
            for tap in range(1, 16):
                value = planted.get((corner, temp, sample, tap), 0.1 * (8 - tap) / 7)
                lines.append(f"deviation_s{sample}_t{tap}_{temp}_mv = {value}")
    return "\n".join(lines) + "\n"


TAU_NS = 0.1
# window (ns) of each corner: tt puts tap 15's falling input at a 0.5 mV band, ss_1v08_125 at 1 mV
WINDOWS = {"tt_1v20_27": 0.9 + TAU_NS * math.log(10), "ss_1v08_125": 0.9 + TAU_NS * math.log(5),
           "ss_1v08_m40": 2.5, "ff_1v32_m40": 2.5}


def decision_log(corner, overdrive, window=None, tau=TAU_NS):
    """Decision times that follow t = t(5 mV) + tau ln(5 mV / overdrive)."""
    window = WINDOWS[corner] if window is None else window
    slower = tau * math.log(5.0 / overdrive)
    low, high = (0.8 + slower, 0.8 + slower), (0.8 + slower, 0.9 + slower)
    lines = ["Circuit: akacat decision", "decision: 16681 time points in 1 attempt"]
    for name, (rise, fall) in (("time_low_ns", low), ("time_high_ns", high)):
        lines += [f"{name} = {rise}", "time_ns = 1", f"{name} = {fall}", "time_ns = 1"]
    lines += [f"clock_high_ns = {window}", f"overdrive_mv = {overdrive:g}"]
    return "\n".join(lines) + "\n"


KICK_SHIFTS = {"tt_1v20_27": {1: -1.04, 8: 0.2, 15: -0.5}, "ss_1v08_125": {1: -1.2, 8: 0.1, 15: -0.9},
               "ss_1v08_m40": {1: -1.1, 8: 1.61, 15: -0.3}, "ff_1v32_m40": {1: -1.4, 8: 0.1, 15: -1.3}}


def write_kick_run(folder, corner, shifts, extracted=True, values=True):
    run = folder / "spec" / "kick" / corner
    run.mkdir(parents=True)
    lines = ["Circuit: akacat kick", "kick: 1946 time points in 1 attempt"]
    rows = ["row,where,value,unit,netlist"]
    for comparator, value in shifts.items():
        lines += [f"shift_c{comparator}_mv = {value}", f"shift_mv = {value}"]
        rows.append(f"core_kick,{corner},{value},mV,schematic")
    (run / "run.log").write_text("\n".join(lines) + "\n")
    header = "* comparator, extracted by the project" if extracted else "* comparator"
    (run / "cells.spice").write_text(f"* The cells of bench kick\n{header}\n* comparator\n")
    if values:
        (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def write_kick_runs(tmp_path, shifts=None, **options):
    shifts = shifts or KICK_SHIFTS
    return [f"{corner}={write_kick_run(tmp_path / corner, corner, shifts[corner], **options.get(corner, {}))}"
            for corner in study.KICK_CORNERS]


def good_kick_csv(tmp_path, shifts=None):
    output = tmp_path / "kick.csv"
    assert kick.main(write_kick_runs(tmp_path, shifts) + ["--output", str(output)]) == 0
    return output


# error budget: measurements

def test_regeneration_tau_from_the_two_overdrives():
    fast = 0.8
    slow = fast + 0.07 * math.log(5)
    assert study.regeneration_tau(slow, fast, 1.0, 5.0) == pytest.approx(0.07)
    assert study.regeneration_tau(fast + 0.14 * math.log(5), fast, 1.0, 5.0) == pytest.approx(0.14)
    with pytest.raises(study.StudyError, match="not slower"):
        study.regeneration_tau(fast, slow, 1.0, 5.0)
    with pytest.raises(study.StudyError, match="not slower"):
        study.regeneration_tau(fast, fast, 1.0, 5.0)
    with pytest.raises(study.StudyError):
        study.regeneration_tau(slow, fast, 5.0, 1.0)


def test_unresolved_band_is_the_overdrive_that_reaches_the_window():
    tau = 0.1
    assert study.unresolved_band(0.8 + tau * math.log(10), 0.8, tau, 5.0) == pytest.approx(0.5)
    assert study.unresolved_band(0.8, 0.8, tau, 5.0) == pytest.approx(5.0)
    assert study.unresolved_band(0.8 + 2 * tau * math.log(10), 0.8, tau, 5.0) == pytest.approx(0.05)
    # a later decision leaves less of the window, so its band is wider
    assert study.unresolved_band(2.5, 0.9, tau, 5.0) > study.unresolved_band(2.5, 0.8, tau, 5.0)
    with pytest.raises(study.StudyError):
        study.unresolved_band(2.5, 0.8, 0.0, 5.0)
    with pytest.raises(study.StudyError):
        study.unresolved_band(0.0, 0.8, tau, 5.0)


def test_regeneration_takes_the_shorter_window_and_every_tap_and_edge():
    fast = ({(1, "rising"): 0.8, (1, "falling"): 0.8, (15, "rising"): 0.8, (15, "falling"): 0.9}, 2.6)
    slower = 0.1 * math.log(5)
    slow = ({key: value + slower for key, value in fast[0].items()}, 0.9 + 0.1 * math.log(10))
    items = study.regeneration(fast, slow)
    assert len(items) == 4
    worst = max(items, key=lambda item: item.band)
    assert (worst.tap, worst.edge) == (15, "falling")
    assert worst.band == pytest.approx(0.5)
    assert worst.tau == pytest.approx(0.1)
    assert all(item.window == pytest.approx(0.9 + 0.1 * math.log(10)) for item in items)
    with pytest.raises(study.StudyError, match="not slower"):
        study.regeneration(slow, fast)


def test_worst_entry_in_either_order():
    entries = [(1.0, "a"), (-3.0, "b"), (2.0, "c")]
    assert study.worst_entry(entries) == (-3.0, "b")
    assert study.worst_entry(entries[::-1]) == (-3.0, "b")
    assert study.worst_entry([(2.0, "a"), (-1.0, "b")]) == (2.0, "a")
    assert study.worst_entry([(-1.0, "b"), (2.0, "a")]) == (2.0, "a")
    with pytest.raises(study.StudyError):
        study.worst_entry([])
    with pytest.raises(study.StudyError, match="b: no figure"):
        study.worst_entry([(1.0, "a"), (math.nan, "b")])


def test_budget_sums_are_worst_case_and_root_sum_square():
    shares = [("one", ((1.0, ""), (-2.0, ""))), ("two", ((-3.0, ""), (4.0, "")))]
    sums = study.budget_sums(shares)
    assert sums["27"] == pytest.approx((4.0, math.sqrt(10.0)))
    assert sums["range"] == pytest.approx((6.0, math.sqrt(20.0)))


def test_combine_takes_the_single_comparators_kick_out_of_the_residual():
    # the residual holds the single comparator's -1.75 mV, the core kick is -1.77 mV
    error, ladder, band = study.combine(-1.75, -1.75, -1.77, (0.5, 0.5), 0.0)
    assert error == pytest.approx(-1.27)
    assert (ladder, band) == (0.5, 0.0)
    error, _, band = study.combine(-1.75, -1.75, -1.77, (0.5, 0.5), 0.01)
    assert error == pytest.approx(-1.28) and band == -0.01


def test_combine_picks_the_ladder_extreme_and_band_sign_on_either_side():
    assert study.combine(0.5, 0.0, 0.0, (-0.3, 0.2), 0.05) == pytest.approx((0.75, 0.2, 0.05))
    assert study.combine(-0.5, 0.0, 0.0, (-0.3, 0.2), 0.05) == pytest.approx((-0.85, -0.3, -0.05))
    # a base inside the ladder's spread goes to the wider extreme
    assert study.combine(0.0, 0.0, 0.0, (-0.3, 0.2), 0.0) == pytest.approx((-0.3, -0.3, 0.0))
    assert study.combine(0.0, 0.0, 0.0, (-0.2, 0.3), 0.0) == pytest.approx((0.3, 0.3, 0.0))


@pytest.mark.parametrize("parts", [
    (math.nan, 0.0, 0.0, (0.0, 0.0), 0.0),
    (0.0, math.inf, 0.0, (0.0, 0.0), 0.0),
    (0.0, 0.0, 0.0, (0.2, -0.2), 0.0),
    (0.0, 0.0, 0.0, (0.0, 0.0), -1e-3),
])
def test_combine_refuses_a_part_without_figure(parts):
    with pytest.raises(study.StudyError):
        study.combine(*parts)


def combined(error, tap=1):
    return study.Combined(error, "tt_1v20_27", tap, 1, 27, error, 0.0, 0.0, 0.0, 0.0)


def test_worst_combined_in_either_order():
    items = [combined(2.0, 1), combined(-2.5, 3), combined(1.0, 5)]
    assert study.worst_combined(items).tap == 3
    assert study.worst_combined(items[::-1]).tap == 3
    assert study.worst_combined([combined(-1.0, 1), combined(1.0, 3)]).tap == 1
    with pytest.raises(study.StudyError):
        study.worst_combined([])


def test_kick_is_linear_in_the_tap_between_comparators_1_8_and_15():
    shifts = {1: -1.4, 8: 0.0, 15: -0.7}
    assert study.kick_at_taps(shifts) == pytest.approx([-1.4, -1.0, -0.6, 0.0, -0.3, -0.5, -0.7])


def test_each_trim_corner_takes_its_own_kick_and_decision_runs():
    assert set(study.CORE_CORNERS) == set(study.CORNERS)
    assert set(study.CORE_CORNERS.values()) <= set(study.KICK_CORNERS) & set(study.SIGNOFF_CORNERS)
    for corner, core in study.CORE_CORNERS.items():
        assert corner.split("_")[:2] == core.split("_")[:2]
    assert study.CORE_CORNERS["ff_1v32_m40"] == "ff_1v32_m40"


def test_combined_error_of_made_up_runs(tmp_path):
    write_build(tmp_path / "build")
    csv = good_csv(tmp_path / "runs")
    plant(csv, {("ss_1v08_125", 12, 5, "offset_cold_mv"): 4.0})
    budget = study.Budget(tmp_path / "build", csv, good_kick_csv(tmp_path / "kick"), good_nominal_csv(tmp_path / "nominal"))
    warm, wide = budget.judged()
    # every sample sits at -1.375 mV, z is 0.5 mV at 27 C, the kick at tap 1 -1.2 mV, the
    # ladder 0.1 mV and the band 1 mV at ss_1v08_125
    assert (warm.corner, warm.tap, warm.sample, warm.temp) == ("ss_1v08_125", 1, 1, 27)
    assert warm.error == pytest.approx(-1.375 - 0.5 - 1.2 + 0.1 - 1.0)
    # z is 0 at -40 C, the kick at tap 5 is -1.2 + 1.3 4/7 and the ladder 0.1 3/7
    assert (wide.corner, wide.tap, wide.sample, wide.temp) == ("ss_1v08_125", 5, 12, -40)
    assert wide.error == pytest.approx(4.0 - 0.0 + (-1.2 + 1.3 * 4 / 7) + 0.1 * 3 / 7 + 1.0)
    assert budget.core_kick("ff_1v32_m40") == pytest.approx(study.kick_at_taps(KICK_SHIFTS["ff_1v32_m40"]))
    assert len(budget.combined("tt_1v20_27", study.TEMPS)) == 3 * 7 * 30


def test_combined_error_is_the_same_for_reversed_ladder_samples(tmp_path):
    planted = {("tt_1v20_27", "27", 3, 13): 0.8, ("tt_1v20_27", "27", 20, 13): -0.9}
    results = []
    for name, order in (("forward", planted), ("reversed", dict(reversed(list(planted.items()))))):
        folder = tmp_path / name
        write_build(folder / "build")
        (folder / "build" / "ladder" / "tt_1v20_27" / "run.log").write_text(ladder_log("tt_1v20_27", planted=order))
        budget = study.Budget(folder / "build", good_csv(folder / "runs"), good_kick_csv(folder / "kick"),
                              good_nominal_csv(folder / "nominal"))
        results.append([item.error for item in budget.combined("tt_1v20_27", ["27"]) if item.tap == 13])
    assert results[0] == results[1]
    # -1.375 - 0.5 + kick at tap 13 - 0.9 - 0.5: the negative extreme, as the base is negative
    kick_13 = 0.2 + (-0.5 - 0.2) * 5 / 7
    assert results[0] == pytest.approx([-1.375 - 0.5 + kick_13 - 0.9 - 0.5] * 30)


def test_limits_are_a_quarter_and_half_lsb():
    assert study.BUDGET_LIMITS_MV == {"27": 6.25, "range": 12.5}
    limits = tomllib.loads((ROOT / "signoff" / "akacat.limits.toml").read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt_1v20_27")
    assert (corner["params"]["vrefp"] - corner["params"]["vrefn"]) / 16 * 1e3 == pytest.approx(study.LSB_MV)


# error budget: readers

def test_read_ladder(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(ladder_log("ss_1v08_125"))
    deviations = study.read_ladder(path)
    assert deviations["27"].shape == (30, 15)
    assert deviations["27"][3, 1] == pytest.approx(-1.512)
    assert deviations["125"][0, 0] == pytest.approx(0.1)
    assert deviations["m40"][0, 14] == pytest.approx(-0.1)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("samples = 30", "samples = 29"),
    lambda text: text.replace("deviation_s30_t15_125_mv", "deviation_s30_t15_126_mv"),
    lambda text: text.replace("deviation_s2_t3_m40_mv = ", "deviation_s2_t3_m40_mv = x"),
    lambda text: text.replace("deviation_s2_t3_m40_mv = ", "deviation_s2_t3_m40_mv = nan #"),
    lambda text: text + "deviation_s1_t1_27_mv = 0.1\n",
    lambda text: text.split("deviation_s17_", 1)[0],
])
def test_read_ladder_refuses_a_garbled_log(tmp_path, edit):
    path = tmp_path / "run.log"
    path.write_text(edit(ladder_log("tt_1v20_27")))
    with pytest.raises(study.StudyError):
        study.read_ladder(path)


def test_read_step_reads_a_code_0_run_of_the_deck(tmp_path):
    run = study.read_step(CASES / "budget_step_0.log", 0)
    assert run["27"] == pytest.approx([-0.0625, -0.1875, -0.1875, -0.1875, -0.1875, -0.1875, -0.1875])
    assert run["m40"][0] == pytest.approx(-0.125)
    assert run["125"][-1] == pytest.approx(-0.4375)
    assert run["points"] == 2651
    text = (CASES / "budget_step_0.log").read_text()
    for garbled in (text.replace("threshold_t8_125_mv = -0.1875", "threshold_t8_125_mv = x"),
                    text.replace("threshold_t8_125_mv = -0.1875\n", ""),
                    text.replace("code = 0", "code = -1"),
                    text.replace("step: 2651 time points in 1 attempt", "")):
        path = tmp_path / "run.log"
        path.write_text(garbled)
        with pytest.raises(study.StudyError):
            study.read_step(path, 0)


def test_read_decision_by_tap_and_edge(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(decision_log("tt_1v20_27", 5.0, window=2.49))
    times, window = study.read_decision(path, 5.0)
    assert times == {(1, "rising"): 0.8, (1, "falling"): 0.8, (15, "rising"): 0.8, (15, "falling"): 0.9}
    assert window == 2.49
    with pytest.raises(study.StudyError, match="overdrive"):
        study.read_decision(path, 1.0)


def test_read_decision_reads_a_run_of_the_deck():
    times, window = study.read_decision(CASES / "budget_decision_1mv.log", 1.0)
    assert times[1, "rising"] == pytest.approx(0.896187)
    assert times[1, "falling"] == pytest.approx(0.959442)
    assert times[15, "rising"] == pytest.approx(0.886226)
    assert times[15, "falling"] == pytest.approx(0.962348)
    assert window == pytest.approx(2.49151)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("clock_high_ns = ", "clock_width_ns = "),
    lambda text: text + "clock_high_ns = 2.5\n",
    lambda text: text.replace("time_high_ns = 0.9\n", ""),
    lambda text: text.replace("time_low_ns = 0.8\n", "time_low_ns = -0.8\n", 1),
    lambda text: text.replace("time_low_ns = 0.8\n", "time_low_ns = fast\n", 1),
    lambda text: text.replace("overdrive_mv = 5", "overdrive_mv = 1"),
    lambda text: "",
])
def test_read_decision_refuses_a_garbled_log(tmp_path, edit):
    path = tmp_path / "run.log"
    path.write_text(edit(decision_log("tt_1v20_27", 5.0, window=2.5)))
    with pytest.raises(study.StudyError):
        study.read_decision(path, 5.0)


def test_read_decision_refuses_a_missing_log(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_decision(tmp_path / "absent.log", 5.0)


def test_kick_csv_round_trip(tmp_path):
    output = tmp_path / "kick.csv"
    assert kick.main(write_kick_runs(tmp_path) + ["--output", str(output)]) == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith(study.KICK_HEADER)
    assert "extracted comparator" in first and "ss_1v08_m40" in first
    shifts = study.read_kick(output)
    assert shifts["ss_1v08_m40"][8] == pytest.approx(1.61)
    assert shifts["ff_1v32_m40"] == pytest.approx({1: -1.4, 8: 0.1, 15: -1.3})


def test_kick_names_a_schematic_comparator(tmp_path):
    output = tmp_path / "kick.csv"
    runs = write_kick_runs(tmp_path, ff_1v32_m40={"extracted": False})
    assert kick.main(runs + ["--output", str(output)]) == 0
    assert "ff_1v32_m40, schematic comparator" in output.read_text().splitlines()[0]


def test_kick_needs_every_finished_run(tmp_path):
    output = tmp_path / "kick.csv"
    runs = write_kick_runs(tmp_path, ss_1v08_125={"values": False})
    assert kick.main(runs + ["--output", str(output)]) == 1
    assert kick.main(write_kick_runs(tmp_path / "more")[:3] + ["--output", str(output)]) == 1
    assert kick.main([f"tt_1v20_27={tmp_path / 'absent'}"] + runs[1:] + ["--output", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("shift_c8_mv = 0.2", "shift_c8_mv = x"),
    lambda text: text.replace("shift_c8_mv = 0.2", "shift_c8_mv = nan"),
    lambda text: text.replace("shift_c8_mv = 0.2\n", ""),
    lambda text: text + "shift_c8_mv = 0.2\n",
    lambda text: text.replace("shift_c8_mv = 0.2", "shift_c8_mv: 0.2"),
])
def test_kick_refuses_a_garbled_log(tmp_path, edit):
    folder = write_kick_run(tmp_path, "tt_1v20_27", KICK_SHIFTS["tt_1v20_27"])
    log = folder / "spec" / "kick" / "tt_1v20_27" / "run.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(kick.RunError):
        kick.read_run(folder, "tt_1v20_27")


def test_kick_checks_the_runs_own_values(tmp_path):
    folder = write_kick_run(tmp_path, "tt_1v20_27", KICK_SHIFTS["tt_1v20_27"])
    kick.read_run(folder, "tt_1v20_27")
    values = folder / "spec" / "values.csv"
    text = values.read_text()
    values.write_text(text.replace("core_kick,tt_1v20_27,0.2,", "core_kick,tt_1v20_27,0.4,"))
    with pytest.raises(kick.RunError, match="not those of the log"):
        kick.read_run(folder, "tt_1v20_27")
    values.write_text(text.replace("core_kick,tt_1v20_27,0.2,", "core_kick,ss_1v08_125,0.2,"))
    with pytest.raises(kick.RunError, match="not tt_1v20_27"):
        kick.read_run(folder, "tt_1v20_27")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], "corner,comparator,value"] + lines[2:],
    lambda lines: lines[:3] + ["tt_1v20_27,8,x"] + lines[4:],
    lambda lines: lines[:3] + ["tt_1v20_27,8,inf"] + lines[4:],
    lambda lines: lines[:3] + ["tt_1v20_27,9,0.2"] + lines[4:],
    lambda lines: lines[:3] + ["tt_9v99_27,8,0.2"] + lines[4:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:3] + [lines[3] + ",1"] + lines[4:],
])
def test_read_kick_refuses_garbled_files(tmp_path, edit):
    path = good_kick_csv(tmp_path)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(study.StudyError):
        study.read_kick(path)


def test_read_kick_refuses_a_missing_file(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_kick(tmp_path / "absent.csv")


def test_committed_kick_csv_reads_and_names_its_runs():
    path = ROOT / "budget" / "kick.csv"
    shifts = study.read_kick(path)
    first = path.read_text().splitlines()[0]
    makefile = (ROOT / "budget" / "budget.mk").read_text()
    runs = re.search(r"^budget_kick := (.*)$", makefile, re.M).group(1).split()
    for run in runs:
        corner, folder = run.split("=")
        assert f"{folder} ({corner}," in first
        assert set(shifts[corner]) == set(study.KICK_COMPARATORS)


# error budget: the decision deck

BENCH_DECISION = (ROOT / "benches" / "decision.sp").read_text()


def test_decision_deck_sets_the_overdrive_and_reads_the_clock():
    deck = decision.compose(BENCH_DECISION, 0.001)
    lines = deck.splitlines()
    assert lines[0] == BENCH_DECISION.splitlines()[0]
    assert lines[1] == ".include setup.sp"
    assert re.findall(r"^\.csparam overdrive=.*$", deck, re.M) == [".csparam overdrive=0.001"]
    assert deck.index("echo clock_high_ns") < deck.index(".endc")
    assert "fall=1" in deck[deck.index("meas tran high"):deck.index("echo clock_high_ns")]
    restored = deck.replace(".include setup.sp\n", "", 1).replace(decision.READOUT.lstrip("\n"), "", 1)
    assert restored == re.sub(r"^\.csparam overdrive=.*$", ".csparam overdrive=0.001", BENCH_DECISION, flags=re.M)


@pytest.mark.parametrize("bench", [
    BENCH_DECISION.replace(".csparam overdrive=0.005\n", ""),
    BENCH_DECISION.replace(".csparam overdrive=0.005\n", ".csparam overdrive=0.005\n.csparam overdrive=0.002\n"),
    BENCH_DECISION.replace(".endc\n", ""),
    BENCH_DECISION.replace(".endc\n", ".endc\n.control\n.endc\n"),
    "\n" + BENCH_DECISION,
])
def test_decision_deck_refuses_a_bench_it_cannot_place(bench):
    with pytest.raises(decision.DeckError):
        decision.compose(bench, 0.001)


def test_decision_deck_refuses_a_bad_overdrive(tmp_path):
    with pytest.raises(decision.DeckError):
        decision.compose(BENCH_DECISION, 0.0)
    assert decision.main([str(tmp_path / "absent.sp"), "--overdrive", "0.001", "--output", str(tmp_path / "deck.sp")]) == 1
    assert not (tmp_path / "deck.sp").exists()


# error budget: the make file and the ladder deck

def test_budget_runs_match_the_study():
    makefile = (ROOT / "budget" / "budget.mk").read_text()
    setting = lambda key: re.search(rf"^budget_{key} := (.*)$", makefile, re.M).group(1)
    assert setting("signoff_corners").split() == list(study.SIGNOFF_CORNERS)
    assert int(setting("ladder_samples")) == study.LADDER_SAMPLES
    assert setting("overdrives").split() == list(study.OVERDRIVES_MV)
    for label, overdrive in study.OVERDRIVES_MV.items():
        assert float(setting(f"overdrive_{label}")) * 1e3 == pytest.approx(overdrive)
    assert [run.split("=")[0] for run in setting("kick").split()] == list(study.KICK_CORNERS)
    limits = tomllib.loads((ROOT / "signoff" / "akacat.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(study.SIGNOFF_CORNERS) == set(corners)
    for name in study.SIGNOFF_CORNERS:
        corner = corners[name]
        assert setting(f"mos_{name}") == corner["process"]
        assert setting(f"passive_{name}") == corner.get("res", "typ") == corner.get("cap", "typ")
        assert float(setting(f"vdd_{name}")) == corner["vdd"]
        assert float(setting(f"temp_{name}")) == corner["temp"] == study.CORNER_TEMPS[name]
        assert corner["params"] == {"vrefp": 1.05, "vrefn": 0.65}


def test_ladder_deck_drives_the_ladder_as_its_bench_does():
    deck = (ROOT / "budget" / "ladder.sp").read_text()
    ladder = (ROOT / "build" / "netlist" / "ladder.spice").read_text()
    ports = re.search(r"^\.subckt ladder (.*?)(?: \w+=\S+)*$", ladder, re.M).group(1).split()
    instance = re.search(r"^xladder (.*) ladder$", deck, re.M).group(1).split()
    assert len(instance) == len(ports)
    assert dict(zip(ports, instance)) == {**{f"t{n}": f"t{n}" for n in range(1, 16)},
                                          "vrefp": "vrefp", "vrefn": "vrefn", "vss": "0"}
    bench = (ROOT / "benches" / "ladder.sp").read_text()
    assert re.findall(r"^r\w+ \w+ vrefp (\S+)$", deck, re.M) == re.findall(r"^r\w+ \w+ vrefp (\S+)$", bench, re.M) == ["10"]
    assert re.findall(r"^r\w+ \w+ vrefn (\S+)$", deck, re.M) == re.findall(r"^r\w+ \w+ vrefn (\S+)$", bench, re.M) == ["10"]
    assert "setseed $&sample" in deck and "mc_source" in deck


def test_kit_passives_have_mismatch_sections():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    makefile = (ROOT / "budget" / "budget.mk").read_text()
    assert "res_$(budget_passive_$*)_mismatch" in makefile and "cap_$(budget_passive_$*)_mismatch" in makefile
    for library, prefix in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        text = (models / library).read_text()
        for corner in ("typ", "wcs", "bcs"):
            assert re.search(rf"^\.LIB {prefix}_{corner}_mismatch$", text, re.M | re.I)
    rsil = (models / "resistors_mod_mismatch.lib").read_text().split(".subckt rsil", 1)[1].split(".ends", 1)[0]
    assert "sw_mman=1" in rsil and re.search(r"smm_rsh=\S+", rsil)


def test_run_folders_take_one_run_for_each_corner():
    items = [f"{corner}=runs/{corner}/" for corner in study.CORNERS]
    assert study.run_folders(items, study.CORNERS) == {corner: f"runs/{corner}" for corner in study.CORNERS}
    with pytest.raises(study.StudyError, match="new corner"):
        study.run_folders(items + items[:1], study.CORNERS)
    with pytest.raises(study.StudyError, match="needs a run for each"):
        study.run_folders(items[1:], study.CORNERS)
    with pytest.raises(study.StudyError, match="CORNER=FOLDER"):
        study.run_folders(items[1:] + ["tt_1v20_27"], study.CORNERS)
