import importlib.util
import math
import re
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


def linear(step, unit=0.3):
    model = study.SliceModel(unit, step * np.array([1, 2, 4]))
    return lambda code: study.code_shift(code, model)


# step, time constants and noise

def test_unit_step_from_codes_minus_and_plus_four():
    assert study.unit_step(10.0, -10.0) == pytest.approx(2.5)
    assert study.unit_step(-10.0, 10.0) == pytest.approx(-2.5)
    assert study.unit_step(11.0, -9.0, units=4) == pytest.approx(2.5)


def test_along_taps_is_linear_between_the_end_taps():
    values = study.along_taps(2.0, 4.8, taps=[1, 8, 15])
    assert values == pytest.approx([2.0, 3.4, 4.8])


def test_regeneration_tau_and_metastable_band():
    tau = study.regeneration_tau(1.2, 1.2 - 0.05 * math.log(10), 1.0, 10.0)
    assert tau == pytest.approx(0.05)
    band = study.metastable_band(1.0, 1.0, 0.1, 1.0 + 0.1 * math.log(10))
    assert band == pytest.approx(0.1)


def test_regeneration_tau_refuses_a_decision_time_that_falls_with_overdrive():
    with pytest.raises(study.StudyError):
        study.regeneration_tau(1.0, 1.1, 1.0, 10.0)


def test_integrated_noise_of_a_white_density():
    frequency = np.geomspace(1e3, 1e13, 400)
    density = np.full(frequency.size, 1e-8)
    sigma = study.integrated_noise(frequency, density, 1e-9)
    assert sigma == pytest.approx(1e-8 * math.sqrt(1 / 2e-9), rel=0.02)


def test_normal_cdf():
    assert study.normal_cdf(0.0) == pytest.approx(0.5)
    assert study.normal_cdf(1.959964) == pytest.approx(0.975, abs=1e-6)
    assert study.normal_cdf(-1.959964) == pytest.approx(0.025, abs=1e-6)


def test_upper_sigma_of_thirty_values():
    assert study.upper_sigma(1.0, 30) == pytest.approx(math.sqrt(29 / 17.708), rel=0.005)


# worst case and choice

def test_worst_picks_the_largest_in_either_order():
    assert study.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert study.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert study.worst({1: -2.0, 15: -1.0}) == (15, -1.0)


def test_choose_slice_takes_the_lowest_chance_in_either_order():
    assert study.choose_slice({0.2: (0.10, 0.5), 0.3: (0.05, 0.9)}) == 0.3
    assert study.choose_slice({0.3: (0.05, 0.9), 0.2: (0.10, 0.5)}) == 0.3


def test_choose_slice_breaks_a_tie_on_margin_in_either_order():
    assert study.choose_slice({0.2: (0.0, 0.5), 0.3: (0.0, 0.4)}) == 0.3
    assert study.choose_slice({0.3: (0.0, 0.4), 0.2: (0.0, 0.5)}) == 0.3


def test_run_failure_over_samples_and_taps():
    assert study.run_failure([0.01, 0.01], samples=30) == pytest.approx(1 - 0.99 ** 60)
    assert study.run_failure([0.0, 0.02], samples=30) == pytest.approx(1 - 0.98 ** 30)
    with pytest.raises(study.StudyError):
        study.run_failure([1.5])


def test_range_covers():
    assert study.range_covers(2.0, 4.0)
    assert not study.range_covers(2.0, 4.5)


# search model

def test_code_shift_nominal_signs():
    shift = linear(2.0)
    assert shift(np.array([3, -5, 0, 7])) == pytest.approx([-6.0, 10.0, 0.0, -14.0])


def test_code_shift_slice_errors():
    factor = np.zeros((2, 2, 3))
    threshold = np.zeros((2, 2, 3))
    factor[0, 0, 0] = 0.1
    threshold[1, 1, 0] = 5.0
    model = study.SliceModel(0.3, [2.0, 4.0, 8.0])
    shift = study.code_shift(np.array([1, -1]), model, factor, threshold)
    share = 5.0 * 0.3 / (4.2 + 0.3)
    assert shift == pytest.approx([-2.2, 2.0 - share])

    threshold[0, 0, 2] = 6.0
    shift = study.code_shift(np.array([5, 0]), model, factor, threshold)
    assert shift[0] == pytest.approx(6.0 * 1.2 / (4.2 + 1.5) - 2.0 * (1.1 + 4))
    assert shift[1] == 0.0


def test_code_shift_compression_exponent_and_vin_ratio():
    model = study.SliceModel(0.3, [3.0, 4.0, 6.0], exponent=0.5, gamma=0.42, ratio=1.1)
    three = 3.0 / (1 + 0.42 * 0.6 / 4.2) + 4.0 / (1 + 0.42 * 0.3 / 4.2)
    assert study.code_shift(np.array([-3, 3, -4]), model) == pytest.approx([three, -1.1 * three, 6.0])
    factor = np.zeros((2, 1, 3))
    factor[1, 0, 2] = 0.1
    assert study.code_shift(np.array([-4]), model, factor) == pytest.approx([6.0 * 1.05])


def test_slice_model_table():
    model = study.SliceModel(0.2, [1.0, 2.0, 4.0])
    assert model.table() == pytest.approx([1, 2, 3, 4, 5, 6, 7])


def test_fit_power():
    widths = 0.3 * np.array([1, 2, 4])
    scale, exponent = study.fit_power(widths, 5.0 * widths ** 0.5)
    assert (scale, exponent) == (pytest.approx(5.0), pytest.approx(0.5))
    with pytest.raises(study.StudyError):
        study.fit_power(widths, [1.0, -1.0, 2.0])


def test_fit_gamma_recovers_the_compression():
    truth = study.SliceModel(0.3, [2.7, 3.9, 5.4], exponent=0.5, gamma=0.42)
    start = study.SliceModel(0.3, [2.7, 3.9, 5.4], exponent=0.5)
    assert study.fit_gamma(start, truth.table()) == pytest.approx(0.42, abs=0.002)


def test_fit_gamma_with_a_slice_that_zeroes_an_off_term():
    # 3 x 0.28 um is W_MAIN / 5, so an off slice zeroes the denominator at the last grid point
    truth = study.SliceModel(0.28, [3.2, 5.3, 8.9], exponent=0.74, gamma=0.51)
    start = study.SliceModel(0.28, [3.2, 5.3, 8.9], exponent=0.74)
    assert study.fit_gamma(start, truth.table()) == pytest.approx(0.51, abs=0.002)


def test_trim_search_known_codes():
    codes = study.trim_search(np.array([5.0, -5.0, 0.5, -0.5, 100.0, -100.0, 3.0]), linear(2.0))
    assert list(codes) == [2, -2, 0, 0, 7, -7, 1]


def test_trim_search_truncates_on_the_side_of_the_offset():
    rng = np.random.default_rng(1)
    offset = rng.uniform(-13.9, 13.9, 5000)
    shift = linear(2.0)
    residual = offset + shift(study.trim_search(offset, shift))
    assert np.all(np.sign(residual) * np.sign(offset) >= 0)
    assert np.all(np.abs(residual) < 2.0)


def test_trim_search_with_noise_keeps_clear_decisions():
    rng = np.random.default_rng(2)
    codes = study.trim_search(np.full(1000, 5.0), linear(2.0), noise=0.1, rng=rng)
    assert np.all(codes == 2)


def test_decide_is_a_majority():
    rng = np.random.default_rng(3)
    assert np.all(study.decide(np.full(100, -5.0), 1.0, rng))
    assert not np.any(study.decide(np.full(100, 5.0), 1.0, rng))
    assert study.decide(np.array([-0.1, 0.1]), 0.0, rng).tolist() == [True, False]


def test_held_offset():
    assert study.held_offset(1.0, 10.0, 1.2) == pytest.approx(-1.0)
    assert study.held_offset(1.0, 10.0, 0.9) == pytest.approx(2.0)
    assert study.held_offset(1.0, 10.0, 0.9, drift=-0.5) == pytest.approx(1.5)


def test_comparator_draws_carry_the_code_to_temperature(monkeypatch):
    monkeypatch.setattr(study, "draw_slices",
                        lambda rng, count, unit: (np.zeros((2, count, 3)), np.zeros((2, count, 3))))
    model = study.SliceModel(0.3, [2.0, 4.0, 8.0])
    draws = study.comparator_draws(np.random.default_rng(4), 3, 5.0, 0.0, model, 0.0,
                                   model.at(np.full(7, 0.9)), model.at(np.full(7, 1.2)), -0.5, 0.25)
    assert draws["code"] == pytest.approx([2, 2, 2])
    assert draws["residual"] == pytest.approx([1.0] * 3)
    assert draws["cold"] == pytest.approx([5.0 - 0.5 - 0.9 * 4.0] * 3)
    assert draws["hot"] == pytest.approx([5.0 + 0.25 - 1.2 * 4.0] * 3)


def test_temperature_scale_leaves_the_threshold_share():
    threshold = np.zeros((2, 1, 3))
    threshold[1, 0, 0] = 4.5
    model = study.SliceModel(0.3, [2.0, 4.0, 8.0])
    share = 4.5 * 0.3 / 4.5
    assert study.code_shift(np.array([-1]), model.at(np.full(7, 0.5)), None, threshold) == \
        pytest.approx([1.0 - share])
    scale = np.arange(1, 8) / 10
    assert study.code_shift(np.array([-3, 5]), model.at(scale)) == pytest.approx([0.3 * 6.0, -0.5 * 10.0])


def test_mode_shift_moves_the_code():
    rng = np.random.default_rng(5)
    model = study.SliceModel(0.3, [2.0, 4.0, 8.0])
    draws = study.comparator_draws(rng, 1, -0.5, 0.0, model, 3.0, model, model, 0.0, 0.0)
    assert abs(draws["code"][0]) >= 1


def test_failure_chances():
    draws = {"residual": np.array([0.0, 4.5, -1.0, 0.0]),
             "cold": np.array([0.0, 0.0, -9.0, 0.0]),
             "hot": np.array([0.0, 0.0, 0.0, 8.5])}
    chances = study.failure_chances(draws)
    assert chances == {"residual": 0.25, "cold": 0.25, "hot": 0.25, "any": 0.75}


def test_slice_spread_follows_the_kit_coefficients():
    factor, threshold = study.draw_slices(np.random.default_rng(6), 200_000, 0.3)
    area = 0.3 * np.array([1, 2, 4]) * 0.6
    assert threshold.std(axis=(0, 1)) == pytest.approx(3.9 / np.sqrt(area), rel=0.01)
    expected = np.sqrt((0.004 / (0.3 * np.array([1, 2, 4]))) ** 2 + (0.002 / 0.6) ** 2
                       + (0.005 / np.sqrt(area)) ** 2)
    assert factor.std(axis=(0, 1)) == pytest.approx(expected, rel=0.01)


# input files

def write_run(folder, samples=30, broken=None, units=(0.3, 0.25, 0.2)):
    spec = folder / "spec"
    (spec / "trim").mkdir(parents=True)
    (spec / "values.csv").write_text("name,value\n")
    for sample in range(1, samples + 1):
        run = spec / "trim" / f"tt_1v20_27_temp_27_sample_{sample}"
        run.mkdir()
        lines = ["Circuit: akacat trim"]
        for tap in mismatch.TAPS:
            lines += [f"trim_code_t{tap} = -1",
                      f"offset_before_t{tap}_mv = {sample * 0.25 - 4}",
                      f"offset_after_t{tap}_mv = -1.375",
                      f"offset_cold_t{tap}_mv = -1.625",
                      f"offset_hot_t{tap}_mv = -0.875"]
        if broken == sample:
            lines[3] = "offset_before_t1_mv = oops"
        (run / "run.log").write_text("\n".join(lines) + "\n")
        (run / "run.sp").write_text(deck(mismatch.TAPS, units))
    return spec


def deck(taps, units):
    rows = ["akacat trim"]
    for tap in taps:
        unit = units[(tap - 1) // 5]
        rows += [f"vt{tap} ts{tap} 0 {{vrefn+{tap}*lsb}}",
                 f"xc{tap} vin{tap} tap{tap} clk_cmp cal a b c d e f q{tap} avdd 0 comparator wu={unit}u"]
    return "\n".join(rows) + "\n"


def test_mismatch_csv_round_trip(tmp_path):
    spec = write_run(tmp_path)
    output = tmp_path / "mismatch_tt.csv"
    assert mismatch.main([str(spec), str(output)]) == 0
    assert output.read_text().startswith("# written by budget/mismatch.py from ")
    data = study.read_mismatch(output)
    assert data["offset_before_mv"].size == 210
    assert set(data["unit_um"][data["tap"] == 8]) == {0.25}
    assert data["offset_before_mv"][data["sample"] == 2] == pytest.approx(np.full(7, -3.5))


def test_mismatch_needs_a_finished_run(tmp_path):
    spec = write_run(tmp_path)
    (spec / "values.csv").unlink()
    output = tmp_path / "mismatch_tt.csv"
    assert mismatch.main([str(spec), str(output)]) == 1
    assert not output.exists()


def test_mismatch_refuses_a_missing_run(tmp_path):
    output = tmp_path / "mismatch_tt.csv"
    assert mismatch.main([str(tmp_path / "absent"), str(output)]) == 1
    assert not output.exists()


def test_mismatch_refuses_a_missing_sample(tmp_path):
    with pytest.raises(mismatch.RunError):
        mismatch.read_run(write_run(tmp_path, samples=29), "tt_1v20_27", 30)


def test_mismatch_refuses_a_deck_without_slices(tmp_path):
    spec = write_run(tmp_path)
    (spec / "trim" / "tt_1v20_27_temp_27_sample_3" / "run.sp").write_text("akacat trim\n")
    with pytest.raises(mismatch.RunError):
        mismatch.read_run(spec, "tt_1v20_27", 30)


def test_deck_slices():
    assert study.deck_slices(deck([1, 8, 15], (0.3, 0.25, 0.2))) == {1: 0.3, 8: 0.25, 15: 0.2}
    text = deck([1], (0.3,)) + "vt2 ts2 0 {vrefn+1*lsb}\nxc2 v t c cal a b c d e f q avdd 0 comparator wu=0.2u\n"
    with pytest.raises(study.StudyError):
        study.deck_slices(text)
    with pytest.raises(study.StudyError):
        study.deck_slices("xc3 v t c cal a b c d e f q avdd 0 comparator wu=0.2u\n")


def test_mismatch_refuses_a_garbled_log(tmp_path):
    with pytest.raises(mismatch.RunError, match="not a number"):
        mismatch.read_run(write_run(tmp_path, broken=7), "tt_1v20_27", 30)


def good_csv(tmp_path):
    spec = write_run(tmp_path)
    output = tmp_path / "mismatch_tt.csv"
    mismatch.main([str(spec), str(output)])
    return output


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], "sample,tap,code"] + lines[2:],
    lambda lines: lines[:5] + ["3,8,0.25,-1,x,-1.375,-1.625,-0.875"] + lines[6:],
    lambda lines: lines[:5] + ["3,8,0.25,-1,nan,-1.375,-1.625,-0.875"] + lines[6:],
    lambda lines: lines[:2] + [lines[2].replace(",0.3,", ",0.35,", 1)] + lines[3:],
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


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("q_now               =  1.2\nstep_mv = 2.5\nother = 1\n")
    assert study.read_figures(path, ["step_mv"]) == {"step_mv": 2.5}
    with pytest.raises(study.StudyError, match="no line"):
        study.read_figures(path, ["step_mv", "missing_mv"])
    path.write_text("step_mv = 2.5\nstep_mv = 2.6\n")
    with pytest.raises(study.StudyError, match="twice"):
        study.read_figures(path, ["step_mv"])
    path.write_text("step_mv = nan\n")
    with pytest.raises(study.StudyError):
        study.read_figures(path, ["step_mv"])


def test_read_design_slices(tmp_path):
    path = tmp_path / "core.spice"
    rows = [f"xcmp{k} vin_{k} tap_{k} clk_{k} cal a b c d e f thermo{k - 1} vdd vss comparator "
            f"wu={0.3 if k <= 5 else 0.25 if k <= 10 else 0.2}u" for k in range(1, 16)]
    path.write_text("\n".join(rows) + "\n")
    slices = study.read_design_slices(path)
    assert slices[1] == 0.3 and slices[8] == 0.25 and slices[15] == 0.2
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(study.StudyError):
        study.read_design_slices(path)


# decks against the trim bench and the core

def trial(text):
    """Tolerance lines, and each read of q_now with the tran run just before it."""
    options = re.findall(r"^\.options .*$", text, re.M)
    runs = []
    last = None
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"tran \S+ \S+$", line):
            last = line
        match = re.match(r"meas tran q_now find v\(q\S*\) at=(\S+)$", line)
        if match:
            runs.append((last, match.group(1)))
    return options, runs


@pytest.mark.parametrize("name", ["step.sp", "curve.sp", "mode.sp", "core.sp"])
def test_decks_run_the_trial_of_the_trim_bench(name):
    bench_options, bench_runs = trial((ROOT / "benches" / "trim.sp").read_text())
    assert len(bench_options) == 1 and len(bench_runs) == 1
    options, runs = trial((ROOT / "budget" / name).read_text())
    assert options == bench_options
    assert runs == bench_runs


@pytest.mark.parametrize("name", ["step.sp", "curve.sp", "mode.sp"])
def test_decks_start_every_latch_low(name):
    text = (ROOT / "budget" / name).read_text()
    outputs = {line.split()[11] for line in text.splitlines() if re.match(r"xc\d+ .* comparator ", line)}
    held = set(re.findall(r"v\((q\d+)\)=0", "".join(re.findall(r"^\.ic .*$", text, re.M))))
    assert outputs and held == outputs


@pytest.mark.parametrize("name", ["step.sp", "curve.sp", "mode.sp"])
def test_decks_use_the_slices_of_the_core(name):
    design = study.read_design_slices(ROOT / "spice" / "akacat_core.spice")
    slices = study.deck_slices((ROOT / "budget" / name).read_text())
    assert sorted(slices) == [1, 15]
    assert slices == {tap: design[tap] for tap in slices}


def test_pair_deck_holds_each_group_slice_of_the_core():
    design = study.read_design_slices(ROOT / "spice" / "akacat_core.spice")
    text = (ROOT / "budget" / "pair.sp").read_text()
    pairs = {int(group): float(unit) for group, unit in
             re.findall(r"^xpair(\d) .* cat_pair wu=([0-9.]+)u\s*$", text, re.M)}
    assert pairs == {group: design[taps[0]] for group, taps in study.GROUPS.items()}
    for group, taps in study.GROUPS.items():
        assert {design[tap] for tap in taps} == {pairs[group]}


def test_candidates_hold_the_slices_of_the_core():
    design = study.read_design_slices(ROOT / "spice" / "akacat_core.spice")
    assert set(design.values()) <= set(study.CANDIDATES)


def test_study_fails_without_its_inputs(tmp_path):
    assert study.main(["--build", str(tmp_path), "--mismatch", str(tmp_path / "absent.csv"),
                       "--core", str(ROOT / "spice" / "akacat_core.spice")]) == 1


def write_build(folder, core_text):
    temps = ("m40", "27", "125")
    step = ["window_mv = 48", "steps = 10"]
    for tname, scale in zip(temps, (0.9, 1.0, 1.2)):
        for tap, unit_step in ((1, 2.0), (15, 3.0)):
            zero = {"m40": -1.0, "27": -0.5, "125": 0.5}[tname]
            step += [f"threshold_t{tap}_cm4_{tname}_mv = {zero + 4 * unit_step * scale}",
                     f"threshold_t{tap}_c0_{tname}_mv = {zero}",
                     f"threshold_t{tap}_cp4_{tname}_mv = {zero - 4 * unit_step * scale}",
                     f"decision_t{tap}_od1_{tname}_ns = {0.5 + 0.05 * math.log(10)}",
                     f"decision_t{tap}_od10_{tname}_ns = 0.5",
                     f"integration_t{tap}_{tname}_ns = 0.2"]
        step.append(f"clock_high_{tname}_ns = 2.5")
    (folder / "step").mkdir()
    (folder / "step" / "run.log").write_text("\n".join(step) + "\n")

    curve = ["window_mv = 48", "steps = 10"]
    for tname, scale in zip(temps, (0.9, 1.0, 1.2)):
        zero = {"m40": -1.0, "27": -0.5, "125": 0.5}[tname]
        for tap, unit_step in ((1, 2.0), (15, 3.0)):
            curve += [f"threshold_t{tap}_cm{m}_{tname}_mv = {zero + m * unit_step * scale}"
                      for m in (1, 2, 3, 5, 6, 7)]
    (folder / "curve").mkdir()
    (folder / "curve" / "run.log").write_text("\n".join(curve) + "\n")

    (folder / "pair").mkdir()
    pair = [f"idgm_t{tap}_{tname}_mv = {100 * scale}" for tap in range(1, 16)
            for tname, scale in zip(temps, (0.9, 1.0, 1.2))]
    (folder / "pair" / "run.log").write_text("\n".join(pair) + "\n")
    frequency = np.geomspace(1e4, 1e11, 141)
    for tap in (1, 15):
        np.savetxt(folder / "pair" / f"noise_t{tap}.txt", np.column_stack([frequency, np.full(141, 1e-8)]))

    (folder / "mode").mkdir()
    (folder / "mode" / "run.log").write_text(
        "window_mv = 16\nsteps = 8\noffset_normal_t1_mv = -0.5\noffset_cal_t1_mv = 0.5\n"
        "offset_normal_t15_mv = -1.5\noffset_cal_t15_mv = 1.5\n")

    (folder / "ladder").mkdir()
    rows = []
    for tname in temps:
        for sign in (1, -1) * 60:
            rows.append(f"ladder_error_{tname}_uv = " + " ".join(str(sign * 100.0 * (1 + (k == 7)))
                                                                for k in range(15)))
    (folder / "ladder" / "run.log").write_text("\n".join(rows) + "\n")

    (folder / "core").mkdir()
    core = ["window_mv = 16", "steps = 8"]
    core += [f"core_threshold_t{tap}_{tname}_mv = {shift}" for tap, shift in ((1, 1.0), (15, -2.0))
             for tname in temps]
    (folder / "core" / "run.log").write_text("\n".join(core) + "\n")

    (folder / "decks").mkdir()
    for name in ("step.sp", "curve.sp", "mode.sp"):
        (folder / "decks" / name).write_text(deck([1, 15], (0.3, 0.25, 0.2)))

    netlist = folder / "core.spice"
    netlist.write_text(core_text)
    return netlist


def test_measured_reads_and_combines_the_deck_logs(tmp_path):
    rows = [f"xcmp{k} v t c cal a b c d e f q vdd vss comparator "
            f"wu={0.3 if k <= 5 else 0.25 if k <= 10 else 0.2}u" for k in range(1, 16)]
    netlist = write_build(tmp_path, "\n".join(rows) + "\n")
    measured = study.Measured(tmp_path, good_csv(tmp_path / "run"), netlist, tmp_path / "decks")

    assert measured.step[1, "27"] == pytest.approx(2.0)
    assert measured.step[15, "125"] == pytest.approx(3.6)
    assert measured.table[15, "27"] == pytest.approx(3.0 * np.arange(1, 8))
    assert measured.table[15, "125"] == pytest.approx(3.6 * np.arange(1, 8))
    assert measured.temperature_scale(8, "m40") == pytest.approx(np.full(7, 0.9))
    assert measured.model(8, 0.4, "125").table() == pytest.approx(1.2 * 4.0 * np.arange(1, 8))
    assert measured.model(1).shifts == pytest.approx([2.0, 4.0, 8.0])
    assert measured.model(15).shifts == pytest.approx([3.0, 6.0, 12.0])
    assert measured.model(8).shifts == pytest.approx([2.5, 5.0, 10.0])
    assert measured.model(8, 0.4).shifts == pytest.approx([4.0, 8.0, 16.0])
    assert measured.model(1).gamma == pytest.approx(0.0, abs=0.002)
    assert measured.k(8, "m40") == pytest.approx(0.9)
    assert measured.k(8, "125") == pytest.approx(1.2)
    assert measured.k_idgm(8, "125") == pytest.approx(1.2)
    assert measured.drift(8, "125") == pytest.approx(1.0)
    assert measured.mode_shift == {1: pytest.approx(1.0), 15: pytest.approx(3.0)}
    assert measured.shift_at(8) == pytest.approx(2.0)
    assert measured.kickback[1, "m40"] == pytest.approx(2.0)
    assert measured.kickback[15, "125"] == pytest.approx(-2.5)
    assert measured.tau[1, "27"] == pytest.approx(0.05)
    assert measured.band[1, "27"] == pytest.approx(math.exp(-(2.5 - 0.5 - 0.05 * math.log(10)) / 0.05))
    assert measured.ladder_sigma["27"][7] == pytest.approx(0.2, rel=0.01)
    assert measured.noise[1] == pytest.approx(1e3 * 1e-8 * math.sqrt(1 / 0.4e-9), rel=0.05)


def test_measured_refuses_a_pinned_threshold(tmp_path):
    rows = [f"xcmp{k} v t c cal a b c d e f q vdd vss comparator wu=0.3u" for k in range(1, 16)]
    netlist = write_build(tmp_path, "\n".join(rows) + "\n")
    path = tmp_path / "core" / "run.log"
    path.write_text(path.read_text().replace("core_threshold_t1_27_mv = 1.0", "core_threshold_t1_27_mv = 15.9375"))
    with pytest.raises(study.StudyError, match="edge"):
        study.Measured(tmp_path, good_csv(tmp_path / "run"), netlist, tmp_path / "decks")


def test_held_slopes_fit_the_bench_drift():
    from types import SimpleNamespace
    before = np.linspace(-10, 10, 21)
    after = np.full(21, -1.0)
    data = {"offset_before_mv": before, "offset_after_mv": after,
            "offset_cold_mv": after + 0.2 + 0.3 * (before - after),
            "offset_hot_mv": after - 0.1 - 0.4 * (before - after)}
    slopes = study.held_slopes(SimpleNamespace(mismatch=data))
    assert slopes["m40"] == pytest.approx([0.2, 0.3])
    assert slopes["125"] == pytest.approx([-0.1, -0.4])
