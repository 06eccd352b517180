import importlib.util
import math
import re
import subprocess
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
converter = model.converter
BenchError = model.BenchError

LSB = 0.025


def case(name):
    return (CASES / name).read_text()


# sndr

def sine_samples(amplitude=0.2, centre=0.85):
    n = np.arange(model.SINE_SAMPLES)
    return centre + amplitude * np.sin(2 * np.pi * model.SINE_CYCLES / model.SINE_SAMPLES * n + model.SINE_PHASE)


def test_ideal_quantizer_sndr():
    taps = 0.65 + LSB * np.arange(1, 16)
    codes = np.searchsorted(taps, sine_samples())
    assert codes.min() == 0 and codes.max() == 15
    assert model.sndr(codes) == pytest.approx(25.6, abs=0.3)


def test_sndr_of_a_known_spur():
    # a tone at one tenth of the signal's amplitude, and then at a fifth of it
    n = np.arange(model.SINE_SAMPLES)
    signal = np.sin(2 * np.pi * model.SINE_CYCLES / model.SINE_SAMPLES * n)
    spur = np.sin(2 * np.pi * 101 / model.SINE_SAMPLES * n)
    assert model.sndr(signal + 0.1 * spur) == pytest.approx(20.0, abs=1e-6)
    assert model.sndr(signal + 0.2 * spur) == pytest.approx(20 * math.log10(5), abs=1e-6)


def test_sndr_needs_a_coherent_record():
    with pytest.raises(BenchError):
        model.sndr(np.zeros(model.SINE_SAMPLES - 1))


# dnl

def ideal_transitions():
    return 0.65 + LSB * np.arange(1, 16)


def test_dnl_of_a_known_pattern():
    transitions = ideal_transitions()
    # code 5 half an LSB wide and code 9 an LSB and a half, the span unchanged
    transitions[5:8] -= LSB / 2
    dnl = model.dnl(transitions)
    expected = np.zeros(14)
    expected[4], expected[7] = -0.5, 0.5
    assert dnl == pytest.approx(expected, abs=1e-9)
    assert model.worst_dnl(transitions) == pytest.approx(0.5)


def test_dnl_takes_the_mean_width_as_its_lsb():
    # a gain error alone is no DNL
    transitions = 0.6 + 2 * LSB * np.arange(1, 16)
    assert model.worst_dnl(transitions) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("wide, narrow, worst", [(0.3, -0.2, 0.3), (0.2, -0.3, 0.3)])
def test_worst_dnl_in_both_orders(wide, narrow, worst):
    widths = np.full(14, LSB)
    widths[2] += wide * LSB
    widths[10] += narrow * LSB
    transitions = 0.675 + np.concatenate([[0], np.cumsum(widths)])
    mean = (transitions[-1] - transitions[0]) / 14
    assert model.worst_dnl(transitions) == pytest.approx(max(abs(widths / mean - 1)))
    assert model.worst_dnl(transitions) == pytest.approx(worst, abs=0.01)


def test_dnl_fails_on_an_unreached_transition():
    transitions = ideal_transitions()
    transitions[14] = np.nan
    with pytest.raises(BenchError):
        model.dnl(transitions)


# block-run outputs

def test_ladder_taps():
    taps = model.read_ladder(case("model_ladder.log"))
    assert taps.size == 15
    assert taps[0] == pytest.approx(0.676294)
    assert taps[14] == pytest.approx(1.02363)


def test_ladder_taps_out_of_order_fail():
    with pytest.raises(BenchError, match="do not rise"):
        model.read_ladder(case("model_ladder_swapped.log"))


def test_trim_figures():
    trim = model.read_trim(case("model_trim.log"), model.TAPS, 2)
    assert trim.offset[1] == pytest.approx(5.875e-3)
    assert trim.code[1] == 3
    assert trim.residual[1] == pytest.approx(-0.1875e-3)
    assert trim.code[4] == -2


def test_garbled_trim_figure_fails():
    with pytest.raises(BenchError, match="garbled"):
        model.read_trim(case("model_trim_garbled.log"), model.TAPS, 2)


def test_missing_trim_tap_fails():
    with pytest.raises(BenchError, match="trim_code_t16"):
        model.read_trim(case("model_trim.log"), (*model.TAPS, 16), 2)


def test_kick_figures():
    kick = model.read_kick(case("model_kick.log"))
    assert kick == pytest.approx({1: 0.226645e-3, 8: 0.12531e-3, 15: -0.476491e-3})


def test_kick_that_printed_nothing_fails():
    with pytest.raises(BenchError, match="shift_c15_mv"):
        model.read_kick(case("model_kick_short.log"))


def test_decision_times_are_the_mean_of_both_inputs():
    times = model.read_decision(case("model_decision.log"))
    assert times[1] == pytest.approx((0.841927 + 0.898036) / 2)
    assert times[15] == pytest.approx((0.816501 + 0.876731) / 2)


def test_decision_times_at_the_small_overdrive():
    times = model.read_decision(case("model_decision_both.log"), "small")
    assert times[1] == pytest.approx((0.952 + 1.013) / 2)
    assert times[15] == pytest.approx((0.921 + 0.988) / 2)
    reference = model.read_decision(case("model_decision_both.log"))
    assert reference[1] == pytest.approx((0.841927 + 0.898036) / 2)


def test_decision_without_the_small_overdrive_fails():
    with pytest.raises(BenchError, match="time_low_small_ns"):
        model.read_decision(case("model_decision.log"), "small")


def test_decision_of_one_input_fails():
    with pytest.raises(BenchError, match="printed 1 times"):
        model.read_decision(case("model_decision_one_side.log"))


def test_sampling_figures():
    sampling = model.read_sampling(case("model_sampling.log"))
    assert sampling.clock_delay == pytest.approx(0.19236)
    assert sampling.window == pytest.approx(2.50089)
    assert sampling.rise[1] == pytest.approx(-0.420387)
    assert sampling.fall[1] == pytest.approx(-0.410387)
    assert sampling.fall[15] == pytest.approx(-0.350172)


def test_sampling_nan_fails():
    with pytest.raises(BenchError, match="nan"):
        model.read_sampling(case("model_sampling_nan.log"))


# parameters from the block runs

def blocks():
    taps = model.read_ladder(case("model_ladder.log"))
    trim = model.read_trim(case("model_trim.log"), model.TAPS, 2)
    kick = model.read_kick(case("model_kick.log"))
    reference = {1: -0.125e-3, 8: -0.375e-3, 15: -0.375e-3}
    decision = {1: 0.9, 15: 0.8}
    small = {1: 0.9 + 0.07 * math.log(5), 15: 0.8 + 0.05 * math.log(5)}
    sampling = model.read_sampling(case("model_sampling.log"))
    return taps, trim, kick, reference, decision, small, sampling


def test_steps_from_offset_and_residual():
    parameters = model.derive_parameters(*blocks())
    assert parameters.step[0] == pytest.approx(1.8125e-3)
    assert parameters.step[1] == pytest.approx((5.875 + 0.1875) / 3 * 1e-3)
    assert parameters.step[4] == pytest.approx((5.375 - 1.6875) / 2 * 1e-3)
    assert parameters.step[9] == pytest.approx((0.625 + 1.875) * 1e-3)


def test_a_residual_beyond_the_offset_fails():
    trim = model.Trim((1, 2), np.array([2e-3, -3e-3]), np.array([1, -1]), np.array([3e-3, -1e-3]))
    with pytest.raises(BenchError, match="taps \\[1\\]"):
        model.steps_of(trim)


def test_a_tap_left_at_code_zero_fails():
    trim = model.Trim((1, 2), np.array([2e-3, -3e-3]), np.array([1, 0]), np.array([-0.5e-3, -1e-3]))
    with pytest.raises(BenchError, match="taps \\[2\\] at code 0"):
        model.steps_of(trim)


def test_kick_is_the_core_less_the_single_comparator():
    parameters = model.derive_parameters(*blocks())
    kick = {1: 0.351645e-3, 8: 0.50031e-3, 15: -0.101491e-3}
    assert parameters.kick[0] == pytest.approx(kick[1])
    assert parameters.kick[7] == pytest.approx(kick[8])
    assert parameters.kick[14] == pytest.approx(kick[15])
    assert parameters.kick[3] == pytest.approx(kick[1] + 3 / 7 * (kick[8] - kick[1]))


def test_regeneration_time_constant():
    parameters = model.derive_parameters(*blocks())
    assert parameters.tau[0] == pytest.approx(0.07)
    assert parameters.tau[14] == pytest.approx(0.05)
    assert parameters.decision[7] == pytest.approx(0.85)


def test_a_faster_small_overdrive_fails():
    taps, trim, kick, reference, decision, small, sampling = blocks()
    with pytest.raises(BenchError, match="not slower"):
        model.derive_parameters(taps, trim, kick, reference, decision, {1: 0.85, 15: 0.9}, sampling)


def test_sampling_instants_across_the_taps():
    parameters = model.derive_parameters(*blocks())
    assert parameters.sample_rise[0] == pytest.approx(-0.420387)
    assert parameters.sample_fall[7] == pytest.approx(-0.368922)
    assert parameters.sample_rise[11] == pytest.approx(-0.362672 + 4 / 7 * (-0.340797 + 0.362672))


def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(CASES / "model_parameters.txt")
    assert parameters.offset[4] == pytest.approx(6.4e-3)
    assert parameters.offset[9] == pytest.approx(-7.4e-3)
    assert parameters.clock_delay == pytest.approx(0.2)
    model.write_parameters(parameters, tmp_path / "again.txt", ["again"])
    again = model.read_parameters(tmp_path / "again.txt")
    for field in fields(model.Parameters):
        if field.name == "search":
            continue
        assert np.all(np.asarray(getattr(again, field.name)) == pytest.approx(getattr(parameters, field.name)))


@pytest.mark.parametrize("name, message", [("model_parameters_garbled.txt", "step_v 7 two"),
                                           ("model_parameters_short.txt", "no tau_ns for comparators \\[12\\]")])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(BenchError, match=message):
        model.read_parameters(CASES / name)


# headers and decks

def test_header_and_its_plain_copy(tmp_path):
    header = model.read_header(CASES / "model_header.spice")
    assert (header.temperature, header.vrefp, header.vrefn, header.mismatch) == (27, 1.05, 0.65, True)
    plain = model.read_header(model.plain_header(header, tmp_path))
    assert not plain.mismatch
    assert "mos_tt\n" in plain.path.read_text()
    assert "res_typ\n" in plain.path.read_text()


def test_plain_copies_of_two_samples_are_equal(tmp_path):
    texts = []
    for sample in (1, 2):
        folder = tmp_path / f"sample_{sample}"
        folder.mkdir()
        path = folder / "header.spice"
        text = re.sub(r"seed=\d+", f"seed={sample}", case("model_header.spice"))
        path.write_text(f"* tt_1v20_27 sample {sample}\n" + text)
        assert f"seed={sample}" in path.read_text()
        texts.append(model.plain_header(model.read_header(path), folder).read_text())
    assert texts[0] == texts[1]
    assert "seed" not in texts[0] and "method=gear" in texts[0]


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(re.sub(r"^\.temp .*\n", "", case("model_header.spice"), flags=re.M))
    with pytest.raises(BenchError, match="0 .temp lines"):
        model.read_header(path)


def lines_of(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_trim_deck_at_the_bench_taps_is_the_bench():
    bench = (ROOT / "benches" / "trim.sp").read_text()
    deck = model.trim_deck((1, 8, 15), 27, 4)
    assert lines_of(deck) == lines_of(bench)


def test_fifteen_tap_trim_deck():
    deck = model.trim_deck(model.TAPS, 125, 2)
    assert len(re.findall(r"^xc\d+ .* comparator$", deck, re.M)) == 15
    assert "xrt8 ts8 tap8 0 rsil w=1u l={64/2*r_seg_l} m=1 b=0" in deck
    assert "xrt2 ts2 tap2 0 rsil w=1u l={28/2*r_seg_l} m=1 b=0" in deck
    assert "vv14 vs14 0 dc {vrefn+14*lsb}" in deck
    assert "xc14 vin14 tap14 clk_cmp cal e14_in0 e14_in1 e14_in2 e14_ref0 e14_ref1 e14_ref2 q14 avdd 0 comparator" in deck
    for line in (".csparam trim_temp=125", ".csparam last_phase=2", ".csparam first_code=0",
                 ".csparam coded_residual=0", "let tap = vector(15)",
                 "set taps = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )"):
        assert re.search(rf"^{re.escape(line)}$", deck, re.M), line
    assert ".ic " + " ".join(f"v(q{k})=0" for k in model.TAPS) in deck


def run_with_stubs(tmp_path, deck):
    """A derived deck on the stand-in comparators of the bench tests."""
    title, body = deck.split("\n", 1)
    stubs = case("bench_kit_stubs.spice") + case("bench_comparator_clocked.spice")
    (tmp_path / "deck.sp").write_text(f"{title}\n.param vdd=1.2 vrefp=1.05 vrefn=0.65\n{stubs}\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_derived_trim_deck_at_a_fixed_code(tmp_path):
    # the stand-in's threshold is tap + 0.2 (tap - 0.85) - 2 mV code
    log = run_with_stubs(tmp_path, model.trim_deck((6, 8, 10), 27, 0, first_code=2))
    trim = model.read_trim(log, (6, 8, 10), 0)
    assert trim.offset * 1e3 == pytest.approx([-10 - 4, -4, 10 - 4], abs=0.26)
    assert "trim_code_t" not in log and "offset_after_t" not in log


def test_derived_trim_deck_searches_at_its_own_temperature(tmp_path):
    # at 125 C the stand-in's step is 2.392 mV, so 5 mV at tap 9 ends at code 2 with 0.216 mV
    log = run_with_stubs(tmp_path, model.trim_deck((8, 9), 125, 2))
    trim = model.read_trim(log, (8, 9), 2)
    assert list(trim.code) == [0, 2]
    assert trim.residual[1] * 1e3 == pytest.approx(0.216, abs=0.13)
    assert "offset_cold_t" not in log


def test_derived_trim_deck_reads_the_coded_residual(tmp_path):
    # 5 mV at tap 9 asks for code 2 of a 2.5 mV unit, where the stand-in's 2 mV step leaves 1 mV;
    # 0 mV at tap 8 still moves by one code
    log = run_with_stubs(tmp_path, model.trim_deck((8, 9), 27, 2, coded=True))
    trim = model.read_trim(log, (8, 9), 2)
    assert abs(trim.code[0]) == 1
    assert trim.code[1] == 2
    assert trim.residual[1] * 1e3 == pytest.approx(1.0, abs=0.13)
    assert model.steps_of(trim)[1] * 1e3 == pytest.approx(2.0, abs=0.1)


def test_unlike_tap_networks_fail():
    bench = (ROOT / "benches" / "trim.sp").read_text().replace("xct8 tap8 0 cap_cmim w=70u", "xct8 tap8 0 cap_cmim w=60u")
    with pytest.raises(BenchError, match="tap 8"):
        model.trim_deck(model.TAPS, 27, 2, bench=bench)


def test_sampling_deck_has_the_trim_networks():
    trim = model.trim_deck(model.KICK_TAPS, 27, 0)
    sampling = (ROOT / "benches" / "sampling.sp").read_text()
    for tap in model.KICK_TAPS:
        for side in "rf":
            slot = f"{side}{tap}"
            for prefix in ("vt", "xrt", "xct", "rv", "cv", "xl"):
                line = re.search(rf"^{prefix}{slot} .*$", sampling, re.M).group(0)
                line = re.sub(rf"\b(\w+?){slot}\b", rf"\g<1>{tap}", line)
                assert re.search(rf"^{re.escape(line)}$", trim, re.M), line
            own = re.search(rf"^xc{slot} .*$", sampling, re.M).group(0).split()
            bench = re.search(rf"^xc{tap} .*$", trim, re.M).group(0).split()
            assert [re.sub(rf"{slot}$", str(tap), node) for node in own[1:5] + own[11:]] == bench[1:5] + bench[11:]


def test_sampling_deck_takes_the_model_sine_and_offsets():
    default = re.search(r"^\.param fin=(\S+)$", (ROOT / "benches" / "sampling.sp").read_text(), re.M).group(1)
    assert float(default) == pytest.approx(model.SINE_FREQUENCY, rel=1e-12)
    deck = model.sampling_deck({1: 1e-3, 8: -2e-3, 15: 0.5e-3})
    assert ".param offset_1=1.000000e-03 offset_8=-2.000000e-03 offset_15=5.000000e-04" in deck


def test_decision_deck_overdrive():
    deck = model.decision_deck(5e-3, 1e-3)
    assert re.search(r"^\.csparam overdrive=0\.005$", deck, re.M)
    assert re.search(r"^\.csparam overdrive_small=0\.001$", deck, re.M)
    bench = (ROOT / "benches" / "decision.sp").read_text()
    assert re.search(r"^\.csparam overdrive=0\.005$", bench, re.M)
    assert re.search(r"^\.csparam overdrive_small=0$", bench, re.M)


# model results

def test_results_file():
    result = model.read_results(CASES / "model_results.txt")
    assert result.done_edge == 56
    assert list(result.codes[:3]) == [3, -3, 0]
    assert list(result.evaluations([55, 56])) == [7, 8]


@pytest.mark.parametrize("name, message", [("model_results_unfinished.txt", "end line"),
                                           ("model_results_garbled.txt", "garbled")])
def test_bad_results_fail(name, message):
    with pytest.raises(BenchError, match=message):
        model.read_results(CASES / name)


# the model itself

def staircase(levels, first):
    """(time, vin) points that step to each level in the reset phase ahead of its evaluation."""
    points = [(0.0, levels[0])]
    for evaluation, level in enumerate(levels[1:], start=first + 1):
        start = converter.step_time(evaluation)
        points += [(start, points[-1][1]), (start + converter.STEP_TIME, level)]
    points.append((converter.source_edge(first + len(levels) + 1), levels[-1]))
    return points


def edges(count):
    return [converter.source_edge(converter.FIRST_EVALUATION + n) for n in range(count)]


def test_hand_worked_trim(tmp_path):
    # +3.2 steps end at code 3 and -3.7 steps at -3, as a truncating search gives, so the
    # thresholds sit 0.4 mV above tap 5 and 1.4 mV below tap 10
    levels = [0.7752, 0.7756, 0.8984, 0.8988, 0.6752, 0.6756]
    codes = model.model_codes(CASES / "model_parameters.txt", staircase(levels, converter.FIRST_EVALUATION),
                              edges(len(levels)), tmp_path)
    assert list(codes) == [4, 5, 9, 10, 0, 1]
    expected = np.zeros(15, dtype=int)
    expected[4], expected[9] = 3, -3
    assert list(model.read_results(tmp_path / "model_results.txt").codes) == list(expected)


def test_sampling_instant_follows_the_input_slope(tmp_path):
    # a ramp of 50 mV/ns through comparator 8's threshold at clk_cmp's edge is read 0.3 ns
    # after it when rising and 0.3 ns before it when falling, both 15 mV above the threshold
    text = case("model_parameters.txt")
    text = re.sub(r"^sample_rise_ns (\d+) \S+$", r"sample_rise_ns \1 0.3", text, flags=re.M)
    text = re.sub(r"^sample_fall_ns (\d+) \S+$", r"sample_fall_ns \1 -0.3", text, flags=re.M)
    (tmp_path / "parameters.txt").write_text(text)
    threshold = 0.85 + 0.3e-3
    first, second = edges(2)
    delay = 0.2e-9
    points = [(0.0, threshold - 0.05),
              (first + delay - 1e-9, threshold - 0.05), (first + delay + 1e-9, threshold + 0.05),
              (second + delay - 1e-9, threshold + 0.05), (second + delay + 1e-9, threshold - 0.05),
              (second + 6e-9, threshold - 0.05)]
    codes = model.model_codes(tmp_path / "parameters.txt", points, [first, second], tmp_path)
    assert list(codes) == [8, 8]


def test_a_flat_input_is_not_read_as_a_ramp(tmp_path):
    # vin stays 2 mV below comparator 8's threshold through the sampling instant, 0.3 ns after
    # clk rises, and jumps 60 ps later, before the model reads it back; no value of the jump
    # may reach back into the flat stretch
    threshold = 0.85 + 0.3e-3
    (first,) = edges(1)
    points = [(0.0, threshold - 2e-3), (first + 0.36e-9, threshold - 2e-3), (first + 0.38e-9, 1.0),
              (first + 7e-9, 1.0)]
    codes = model.model_codes(CASES / "model_parameters.txt", points, [first], tmp_path)
    assert list(codes) == [7]


def test_kick_moves_the_threshold_in_conversion_alone(tmp_path):
    # a 5 mV kick at comparator 8 leaves its code at 0, since calibration does not see it,
    # and puts an input 3 mV above the tap's threshold below it
    text = re.sub(r"^kick_v 8 \S+$", "kick_v 8 0.005", case("model_parameters.txt"), flags=re.M)
    (tmp_path / "parameters.txt").write_text(text)
    threshold = 0.85 + 0.3e-3
    levels = [threshold + 3e-3, threshold + 6e-3]
    codes = model.model_codes(tmp_path / "parameters.txt", staircase(levels, converter.FIRST_EVALUATION),
                              edges(len(levels)), tmp_path)
    assert list(codes) == [7, 8]
    assert model.read_results(tmp_path / "model_results.txt").codes[7] == 0


def test_unresolved_overdrive_holds_the_latch(tmp_path):
    # with a 1 ns window the band is 5 mV exp(-0.1 / 0.06), about 0.94 mV
    text = re.sub(r"^window_ns 0 \S+$", "window_ns 0 1.0", case("model_parameters.txt"), flags=re.M)
    (tmp_path / "parameters.txt").write_text(text)
    threshold = 0.85 + 0.3e-3
    levels = [threshold - 0.01, threshold + 0.5e-3, threshold + 0.01, threshold - 0.5e-3, threshold - 2e-3]
    codes = model.model_codes(tmp_path / "parameters.txt", staircase(levels, converter.FIRST_EVALUATION),
                              edges(len(levels)), tmp_path)
    assert list(codes) == [7, 7, 8, 8, 7]
    log = (tmp_path / "model.log").read_text()
    assert re.search(r"model: comparator 8 unresolved band 9\.4\d*e-04 V", log)


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    sources = [str(path) for path in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources], cwd=tmp_path, check=True)
    (tmp_path / "model_parameters.txt").write_text(case("model_parameters_garbled.txt"))
    (tmp_path / "stimulus.txt").write_text("clock 5 5 80\nrelease 6.25\npoint 0 0.8\n")
    done = subprocess.run(["vvp", "-n", "model.vvp", "+stimulus=stimulus.txt", "+results=results.txt"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "step_v 7 two" in done.stdout + done.stderr


def test_evaluation_edges_must_keep_the_period(tmp_path):
    points = [(0.0, 0.8), (1e-6, 0.8)]
    with pytest.raises(BenchError, match="ns apart"):
        model.model_codes(CASES / "model_parameters.txt", points, [400e-9, 404e-9], tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
