import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

TAPS = 0.65 + 0.025 * np.arange(1, 16)
RAMP = 0.65 + 0.0031 * np.arange(128)


def quantize(vin, thresholds):
    return np.searchsorted(np.sort(thresholds), vin, side="right")


def full_scale_sine(n, cycles):
    index = np.arange(n)
    return 0.85 + 0.2 * np.sin(2 * np.pi * cycles * index / n + 0.1)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write_rows(path, *columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))
    return str(path)


# ramp transitions

def test_transition_is_midpoint_of_the_crossing_samples():
    vin = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    codes = [0, 0, 1, 1, 3, 3]
    transitions = measure.ramp_transitions(vin, codes, n_codes=4)
    np.testing.assert_allclose(transitions, [0.15, 0.35, 0.35])


def test_transition_uses_first_sample_at_or_above_the_code():
    vin = [0.0, 0.1, 0.2, 0.3, 0.4]
    codes = [0, 1, 0, 1, 2]
    transitions = measure.ramp_transitions(vin, codes, n_codes=3)
    np.testing.assert_allclose(transitions, [0.05, 0.35])


def test_ramp_through_shifted_thresholds_gives_the_shifts():
    offsets_mv = np.zeros(15)
    offsets_mv[2] = 10.0
    offsets_mv[8] = -7.0
    offsets_mv[14] = 4.5
    codes = quantize(RAMP, TAPS + offsets_mv / 1e3)

    transitions = measure.ramp_transitions(RAMP, codes)
    worst, distances = measure.code_error_lsb(transitions, TAPS)

    assert np.all(np.abs(distances - offsets_mv) <= 1.55 + 1e-9)
    assert distances[2] > 8.4 and distances[8] < -5.4
    assert worst == pytest.approx(abs(distances[2]) / 25.0)


def test_unreached_transition_is_nan():
    codes = np.minimum(quantize(RAMP, TAPS), 13)
    transitions = measure.ramp_transitions(RAMP, codes)
    assert np.all(np.isnan(transitions[13:]))
    assert not np.any(np.isnan(transitions[:13]))


def test_transition_below_the_ramp_start_raises():
    codes = np.maximum(quantize(RAMP, TAPS), 1)
    with pytest.raises(ValueError, match="first sample"):
        measure.ramp_transitions(RAMP, codes)


@pytest.mark.parametrize("vin, codes", [
    ([0.1, 0.2, 0.3], [0, 1]),
    ([0.1, 0.3, 0.2], [0, 1, 1]),
    ([0.1, math.nan, 0.3], [0, 1, 1]),
    ([0.1, 0.2, 0.3], [0, 0.5, 1]),
    ([0.1, 0.2, 0.3], [0, 1, 16]),
    ([], []),
])
def test_ramp_transitions_rejects_bad_input(vin, codes):
    with pytest.raises(ValueError):
        measure.ramp_transitions(vin, codes)


# missing codes

def test_missing_codes_counts_absent_codes():
    codes = quantize(RAMP, TAPS)
    assert measure.missing_codes(codes) == 0
    assert measure.missing_codes(codes[codes != 7]) == 1
    assert measure.missing_codes(np.minimum(codes, 12)) == 3
    assert measure.missing_codes([0, 0, 0]) == 15


@pytest.mark.parametrize("codes", [[], [0, 16], [-1, 3], [0, 2.5], [0, math.nan]])
def test_missing_codes_rejects_bad_input(codes):
    with pytest.raises(ValueError):
        measure.missing_codes(codes)


# code error

@pytest.mark.parametrize("first, last", [(12.0, -11.0), (-12.0, 11.0), (11.0, -12.0), (-11.0, 12.0)])
def test_code_error_picks_largest_magnitude(first, last):
    distances_mv = np.zeros(15)
    distances_mv[0] = first
    distances_mv[14] = last
    distances_mv[7] = 3.0
    worst, distances = measure.code_error_lsb(TAPS + distances_mv / 1e3, TAPS)
    assert worst == pytest.approx(12.0 / 25.0)
    np.testing.assert_allclose(distances, distances_mv, atol=1e-9)


def test_code_error_sign_is_transition_minus_tap():
    distances_mv = np.full(15, -2.0)
    distances_mv[4] = 5.0
    _, distances = measure.code_error_lsb(TAPS + distances_mv / 1e3, TAPS)
    assert distances[4] == pytest.approx(5.0)
    assert distances[0] == pytest.approx(-2.0)


def test_code_error_skips_unreached_transitions():
    transitions = TAPS + 0.004
    transitions[14] = math.nan
    worst, distances = measure.code_error_lsb(transitions, TAPS)
    assert worst == pytest.approx(4.0 / 25.0)
    assert math.isnan(distances[14])


def test_code_error_with_nothing_reached_raises():
    with pytest.raises(ValueError, match="no transition"):
        measure.code_error_lsb(np.full(15, math.nan), TAPS)


# power

def test_power_of_constant_current_on_uneven_grid():
    time = np.concatenate(([0.0], np.logspace(-12, -8, 37)))
    current = np.full(time.size, -2e-3)
    assert measure.power_mw(time, current, 1.2, 1.3e-10, 7.7e-9) == pytest.approx(2.4, rel=1e-12)


def test_power_integrates_rather_than_averages_samples():
    time = np.concatenate((np.linspace(0, 5e-9, 6), np.linspace(5.01e-9, 10e-9, 500)))
    current = -(1e-3 + 0.2e-3 * time / 1e-9)
    power = measure.power_mw(time, current, 1.2, 2.5e-9, 7.3e-9)
    assert power == pytest.approx(1.98 * 1.2, rel=1e-9)


def test_power_keeps_current_sign_until_after_integration():
    time = np.array([0.0, 1e-9, 2e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([1e-3, 1e-3, 1e-3, -3e-3, -3e-3, -3e-3])
    assert measure.power_mw(time, current, 1.2, 0.0, 4e-9) == pytest.approx(1.2, rel=1e-12)


def test_power_of_switching_current_with_quiescent_floor():
    # 0.5 mA floor and a 10 mA, 100 ps triangle every 5 ns average 0.6 mA
    period = 5e-9
    edges = np.array([0.0, 1e-9, 1.05e-9, 1.1e-9])
    time = np.concatenate([k * period + edges for k in range(8)] + [[8 * period]])
    spike = np.array([0.0, 0.0, 10e-3, 0.0])
    current = -(0.5e-3 + np.concatenate([spike] * 8 + [[0.0]]))
    power = measure.power_mw(time, current, 1.2, 2 * period, 7 * period)
    assert power == pytest.approx(0.72, rel=1e-9)


@pytest.mark.parametrize("current", [
    np.full(5, 1e-3),
    np.array([-1e-3, -1e-3, 3e-3, 3e-3, 3e-3]),
    np.zeros(5),
])
def test_power_fails_when_the_supply_takes_in_charge(current):
    time = np.linspace(0.0, 4e-9, 5)
    with pytest.raises(measure.MeasureError, match="into the supply"):
        measure.power_mw(time, current, 1.2, 0.0, 4e-9)


@pytest.mark.parametrize("time, current, window", [
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3, -1e-3], (0.5e-9, 3e-9)),
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3, -1e-3], (1.5e-9, 0.5e-9)),
    ([0.0, 2e-9, 1e-9], [-1e-3, -1e-3, -1e-3], (0.0, 1e-9)),
    ([0.0, 1e-9, 2e-9], [-1e-3, math.nan, -1e-3], (0.0, 2e-9)),
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3], (0.0, 1e-9)),
    ([0.0], [-1e-3], (0.0, 0.0)),
])
def test_power_rejects_bad_input(time, current, window):
    with pytest.raises(ValueError):
        measure.power_mw(time, current, 1.2, *window)


# sndr

def test_sndr_of_sine_with_known_harmonic():
    index = np.arange(256)
    phase = 2 * np.pi * 37 * index / 256
    samples = 7.5 + np.sin(phase) + 0.01 * np.sin(2 * phase + 0.3)
    assert measure.sndr_db(samples, 37 * 200e6 / 256, 200e6) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("n, cycles", [(128, 63), (1024, 127)])
def test_sndr_of_ideal_quantizer(n, cycles):
    codes = quantize(full_scale_sine(n, cycles), TAPS)
    assert measure.sndr_db(codes, cycles * 200e6 / n, 200e6) == pytest.approx(25.84, abs=0.6)


def test_sndr_drops_with_a_bad_threshold():
    sine = full_scale_sine(128, 63)
    thresholds = TAPS.copy()
    thresholds[7] += 0.025
    fin = 63 * 200e6 / 128
    ideal = measure.sndr_db(quantize(sine, TAPS), fin, 200e6)
    assert measure.sndr_db(quantize(sine, thresholds), fin, 200e6) < ideal - 1.0


@pytest.mark.parametrize("codes, fin, match", [
    (quantize(full_scale_sine(128, 63), TAPS), 98.44e6, "whole number"),
    (quantize(full_scale_sine(128, 62), TAPS), 62 * 200e6 / 128, "share a factor"),
    (quantize(full_scale_sine(128, 64), TAPS), 100e6, "Nyquist"),
    (np.full(128, 7), 63 * 200e6 / 128, "no signal"),
    (np.sin(2 * np.pi * 63 * np.arange(128) / 128), 63 * 200e6 / 128, "no noise"),
    (np.array([1.0, math.nan] * 64), 63 * 200e6 / 128, "NaN"),
])
def test_sndr_rejects_bad_input(codes, fin, match):
    with pytest.raises(ValueError, match=match):
        measure.sndr_db(codes, fin, 200e6)


# command line

def test_cli_ramp(tmp_path, capsys):
    thresholds = TAPS.copy()
    thresholds[5] -= 0.009
    path = write_rows(tmp_path / "ramp.txt", RAMP, quantize(RAMP, thresholds))

    assert measure.main(["ramp", path]) == 0
    values = figures(capsys.readouterr().out)

    assert values["missing_codes"] == 0
    assert len(values) == 2 + 2 * 15
    assert -9.0 - 1.55 <= values["distance_6_mv"] <= -9.0 + 1.55
    assert values["code_error_lsb"] == pytest.approx(-values["distance_6_mv"] / 25.0, rel=1e-5)
    assert values["transition_6_v"] == pytest.approx(0.8 - 0.009, abs=0.00155)


def test_cli_ramp_leaves_out_unreached_transitions(tmp_path, capsys):
    codes = np.minimum(quantize(RAMP, TAPS), 14)
    path = write_rows(tmp_path / "ramp.txt", RAMP, codes)

    assert measure.main(["ramp", path]) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)

    assert values["missing_codes"] == 1
    assert "transition_15_v" not in values and "distance_15_mv" not in values
    assert "transition_14_v" in values
    assert "15" in captured.err


def test_cli_ramp_with_no_transition_fails(tmp_path, capsys):
    path = write_rows(tmp_path / "ramp.txt", RAMP, np.zeros(RAMP.size))
    assert measure.main(["ramp", path]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no transition" in captured.err


def test_cli_power(tmp_path, capsys):
    time = np.concatenate(([0.0], np.logspace(-12, -8, 41)))
    path = write_rows(tmp_path / "supply.txt", time, np.full(time.size, -1.5e-3))
    assert measure.main(["power", path, "--vdd", "1.2", "--from", "1e-9", "--to", "9e-9"]) == 0
    assert figures(capsys.readouterr().out)["power_mw"] == pytest.approx(1.8, rel=1e-5)


def test_power_from_the_shell_as_the_sine_bench_calls_it(tmp_path):
    time = np.linspace(0.0, 20e-9, 201)
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 4e-9))
    path = write_rows(tmp_path / "supply.txt", time, current)
    arguments = ["--vdd", str(1.2), "--from", str(2e-9), "--to", str(18e-9)]
    result = subprocess.run([sys.executable, str(SCRIPT), "power", path, *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("power_mw = ")
    assert figures(result.stdout)["power_mw"] == pytest.approx(1.2, rel=1e-5)


def test_cli_power_into_the_supply_fails(capsys):
    case = str(CASES / "measure_power_charging.txt")
    assert measure.main(["power", case, "--vdd", "1.2", "--from", "0", "--to", "2e-9"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "into the supply" in captured.err


def test_cli_sndr(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    codes = quantize(full_scale_sine(128, 63), TAPS)
    path.write_text("# dout\n" + "".join(f"{code}\n" for code in codes))
    assert measure.main(["sndr", str(path), "--fin", "98.4375e6", "--fs", "200e6"]) == 0
    assert figures(capsys.readouterr().out)["sndr_db"] == pytest.approx(25.84, abs=0.6)


PAIR_CASES = ["measure_empty.txt", "measure_comments_only.txt", "measure_pair_word.txt",
              "measure_pair_nan.txt", "measure_pair_three.txt"]
SINGLE_CASES = ["measure_empty.txt", "measure_comments_only.txt", "measure_single_word.txt",
                "measure_single_nan.txt", "measure_single_two.txt"]
OPTIONS = {
    "ramp": [],
    "power": ["--vdd", "1.2", "--from", "0", "--to", "1e-9"],
    "sndr": ["--fin", "98.4375e6", "--fs", "200e6"],
}


@pytest.mark.parametrize("command, case", [("ramp", case) for case in PAIR_CASES]
                         + [("power", case) for case in PAIR_CASES + ["measure_power_truncated.txt"]]
                         + [("sndr", case) for case in SINGLE_CASES]
                         + [(command, "measure_absent.txt") for command in OPTIONS])
def test_cli_garbled_input_fails(command, case, capsys):
    assert measure.main([command, str(CASES / case), *OPTIONS[command]]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_read_columns_raises_on_garbled_line():
    with pytest.raises(ValueError, match=":3:"):
        measure.read_columns(CASES / "measure_pair_word.txt", 2)


def test_script_runs_from_the_shell(tmp_path):
    path = write_rows(tmp_path / "ramp.txt", RAMP, quantize(RAMP, TAPS))
    good = subprocess.run([sys.executable, str(SCRIPT), "ramp", path],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert figures(good.stdout)["missing_codes"] == 0

    bad = subprocess.run([sys.executable, str(SCRIPT), "ramp", str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "cannot read" in bad.stderr


def test_worst_signed_keeps_sign_in_both_orders():
    assert measure.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst_signed([-3.0, 1.0, 2.0]) == -3.0
    assert measure.worst_signed([3.0, -2.0]) == 3.0
    assert measure.worst_signed([-2.0, 3.0]) == 3.0


def test_worst_signed_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst_signed([])
    with pytest.raises(measure.MeasureError):
        measure.worst_signed([1.0, math.nan])


def test_worst_over_taps_from_log():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "worst", str(CASES / "measure_taps_log.txt"),
         "--figure", "offset_after", "--figure", "offset_cold", "--taps", "1", "8", "15"],
        capture_output=True, text=True, check=True,
    )
    assert figures(result.stdout) == {"offset_after_mv": -3.25, "offset_cold_mv": 7.0}


def test_worst_fails_on_garbled_or_missing_taps():
    garbled = subprocess.run(
        [sys.executable, str(SCRIPT), "worst", str(CASES / "measure_taps_garbled.txt"),
         "--figure", "offset_after"],
        capture_output=True, text=True,
    )
    assert garbled.returncode != 0
    missing = subprocess.run(
        [sys.executable, str(SCRIPT), "worst", str(CASES / "measure_taps_log.txt"),
         "--figure", "offset_after", "--taps", "1", "5", "8", "15"],
        capture_output=True, text=True,
    )
    assert missing.returncode != 0
    absent = subprocess.run(
        [sys.executable, str(SCRIPT), "worst", str(CASES / "measure_taps_log.txt"),
         "--figure", "offset_hot"],
        capture_output=True, text=True,
    )
    assert absent.returncode != 0
