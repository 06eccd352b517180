import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "converter.py"

spec = importlib.util.spec_from_file_location("converter", SCRIPT)
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

CORNER = converter.Corner("tt_1v20_27", 1.2, 1.05, 0.65, Path("/tmp"), Path("/tmp/header.spice"),
                          Path("/tmp/cells.spice"))


def square(time, rising, vdd=1.2, width=2.5e-9):
    """A clock with 50 ps edges that rises at each time in rising."""
    values = np.zeros_like(time)
    for start in rising:
        values = np.maximum(values, np.interp(time, [start - 25e-12, start + 25e-12,
                                                     start + width - 25e-12, start + width + 25e-12],
                                              [0, vdd, vdd, 0], left=0, right=0))
    return values


def synthetic_record(stimulus, codes_by_evaluation, trim=None, done_edge=56):
    """A logic.txt table as the deck writes it, with a clock 150 ps behind its source."""
    time = np.arange(0, converter.stop_time(stimulus), 10e-12)
    vdd = CORNER.vdd
    edges = [converter.source_edge(k) + 150e-12 for k in range(-converter.RESET_EDGES, stimulus.after + 3)]
    clock = square(time, edges)
    release = converter.reset_release()
    reset = np.interp(time, [release, release + 100e-12], [0, vdd])
    done_at = converter.source_edge(done_edge) + 300e-12
    done = np.interp(time, [done_at, done_at + 50e-12], [0, vdd])

    dout = np.zeros_like(time)
    for evaluation, code in codes_by_evaluation.items():
        valid = converter.source_edge(evaluation + 2) + 300e-12
        dout[time >= valid] = code

    vin = np.full_like(time, stimulus.initial)
    for evaluation in sorted(stimulus.levels):
        vin[time >= converter.step_time(evaluation) + 100e-12] = stimulus.levels[evaluation]

    trim = trim or [0] * converter.COMPARATORS
    columns = [clock, reset, done, dout, vin] + [np.full_like(time, float(code)) for code in trim]
    return np.column_stack([time] + columns)


def write_table(path, table):
    np.savetxt(path, table, fmt="%.9e")
    return path


# stimulus

def test_full_ramp_has_128_steps_of_3_1_mv():
    levels = converter.ramp_levels(128)
    assert len(levels) == 128
    assert levels[0] == pytest.approx(0.65)
    np.testing.assert_allclose(np.diff(levels), 3.1e-3)


def test_short_ramp_still_spans_the_full_ramp():
    levels = converter.ramp_levels(8)
    assert levels[0] == pytest.approx(0.65)
    assert levels[-1] == pytest.approx(0.65 + 127 * 3.1e-3)


def test_ramp_starts_the_cycle_after_cal_done():
    stimulus = converter.converter_stimulus(128)
    assert stimulus.first == converter.TRIM_EDGES + 1
    assert stimulus.levels[stimulus.before] > CORNER.vrefp
    assert stimulus.levels[stimulus.after] < CORNER.vrefn
    assert stimulus.last == stimulus.first + 127


def test_steps_fall_in_the_reset_phase():
    for evaluation in (1, 40, 168):
        step = converter.step_time(evaluation)
        falling = converter.source_edge(evaluation - 1) + converter.PERIOD / 2
        assert falling < step < converter.source_edge(evaluation) - converter.STEP_TIME


def test_reset_is_held_for_four_cycles():
    assert converter.reset_release() >= 4 * converter.PERIOD


def test_sine_is_coherent_and_near_nyquist():
    assert converter.sine_frequency() == pytest.approx(96.875e6)
    stimulus = converter.sine_stimulus()
    assert stimulus.count == 64
    assert stimulus.sine_start == pytest.approx(converter.step_time(stimulus.first))


def test_pwl_holds_each_level_until_its_step():
    text = converter.pwl(0.65, {40: 0.7, 41: 0.8})
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert levels == pytest.approx([0.65, 0.65, 0.7, 0.7, 0.8])
    assert times[2] - times[1] == pytest.approx(converter.STEP_TIME)


# deck

def test_deck_instantiates_the_core_with_every_port():
    text = converter.deck(converter.converter_stimulus(8), CORNER).replace("\n+ ", " ")
    line = next(line for line in text.splitlines() if line.startswith("xcore "))
    nodes = line.split()[1:-1]
    assert line.split()[-1] == "akacat_core"
    assert len(nodes) == 6 + 45 + 45 + 15 + 2
    assert nodes[-2:] == ["avdd", "0"]


def test_deck_sets_every_bridge_delay_and_edge():
    text = converter.deck(converter.sine_stimulus(), CORNER)
    adc = re.search(r"adc_bridge\((.*)\)", text)[1]
    dac = re.search(r"dac_bridge\((.*)\)", text)[1]
    assert "in_low=0.6" in adc and "in_high=0.6" in adc
    assert re.search(r"rise_delay=(\S+)", adc)[1] == re.search(r"fall_delay=(\S+)", adc)[1]
    assert "t_rise=5.000e-11" in dac and "t_fall=5.000e-11" in dac
    assert "out_high=1.2" in dac
    assert "delay=1.000e-10" in text


def test_deck_drives_every_core_input_from_the_logic_bridge():
    text = converter.deck(converter.converter_stimulus(8), CORNER).replace("\n+ ", " ")
    outputs = re.search(r"(?m)^abridge_out \[(.*?)\] \[(.*?)\]", text).group(2).split()
    names = ["cal"] + [f"en_in{i}" for i in range(45)] + [f"en_ref{i}" for i in range(45)]
    for name in names:
        assert name in outputs
    assert not re.search(r"(?m)^v\S* (cal|en_in\d+|en_ref\d+) ", text)


def test_deck_loads_every_thermometer_output():
    text = converter.deck(converter.converter_stimulus(8), CORNER)
    for i in range(15):
        assert re.search(rf"(?m)^xload_thermo{i} thermo_load{i} thermo{i} vdd_logic 0 sg13g2_inv_1$", text)


def test_cosim_port_order_matches_the_wrapper():
    text = converter.deck(converter.converter_stimulus(8), CORNER).replace("\n+ ", " ")
    inputs, outputs = re.search(r"(?m)^acosim \[(.*?)\] \[(.*?)\]", text).groups()
    inputs, outputs = inputs.split(), outputs.split()
    assert inputs[:15] == [f"d_thermo{i}" for i in range(14, -1, -1)]
    assert inputs[15:] == ["d_rst", "d_clk_cmp", "d_clk"]
    assert len(outputs) == 96
    assert outputs[0] == "d_en_ref44" and outputs[45] == "d_en_in44"
    assert outputs[90:] == ["d_cal_done", "d_cal", "d_dout3", "d_dout2", "d_dout1", "d_dout0"]


# waveforms

def test_rising_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    np.testing.assert_allclose(converter.rising_crossings(time, values, 0.5), [0.5, 3.0])


def test_whole_numbers_reject_a_level_between_codes():
    with pytest.raises(converter.BenchError):
        converter.whole_numbers(np.array([1.0, 2.5]), "dout")
    assert list(converter.whole_numbers(np.array([1.02, 2.98]), "dout")) == [1, 3]


def test_sample_outside_the_record_fails():
    with pytest.raises(converter.BenchError):
        converter.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# sequence

def ramp_codes(stimulus, latency_shift=0):
    codes = {}
    for evaluation in range(1, stimulus.after + 1):
        level = stimulus.levels.get(evaluation)
        if level is None:
            level = max((stimulus.levels[e] for e in stimulus.levels if e < evaluation), default=stimulus.initial)
        code = int(np.searchsorted(0.65 + 0.025 * np.arange(1, 16), level, side="right"))
        codes[evaluation + latency_shift] = code
    return codes


def test_record_counts_56_trim_edges(tmp_path):
    stimulus = converter.converter_stimulus(8)
    table = synthetic_record(stimulus, ramp_codes(stimulus))
    record = converter.read_record(write_table(tmp_path / "logic.txt", table), CORNER.vdd)
    assert record.trim_cycles() == 56
    converter.check_clock(record, stimulus)
    converter.check_settled(record, stimulus)


def test_alignment_passes_with_the_expected_latency(tmp_path):
    stimulus = converter.converter_stimulus(8)
    table = synthetic_record(stimulus, ramp_codes(stimulus))
    record = converter.read_record(write_table(tmp_path / "logic.txt", table), CORNER.vdd)
    codes = converter.codes_of(record, range(stimulus.first, stimulus.last + 1))
    markers = converter.codes_of(record, [stimulus.before, stimulus.after])
    assert codes[0] == 0 and codes[-1] == 15
    converter.check_alignment({"before": markers[0], "first": codes[0], "last": codes[-1],
                               "after": markers[1]}, stimulus)


@pytest.mark.parametrize("shift", [-1, 1])
def test_alignment_fails_one_edge_off(tmp_path, shift):
    stimulus = converter.converter_stimulus(8)
    table = synthetic_record(stimulus, ramp_codes(stimulus, shift))
    record = converter.read_record(write_table(tmp_path / "logic.txt", table), CORNER.vdd)
    codes = converter.codes_of(record, range(stimulus.first, stimulus.last + 1))
    markers = converter.codes_of(record, [stimulus.before, stimulus.after])
    with pytest.raises(converter.BenchError, match="does not follow vin"):
        converter.check_alignment({"before": markers[0], "first": codes[0], "last": codes[-1],
                                   "after": markers[1]}, stimulus)


def test_trim_codes_are_read_after_cal_done(tmp_path):
    stimulus = converter.converter_stimulus(8)
    trim = [7, 6, 5, 3, 1, 0, 0, 7, 0, 0, -1, -2, -4, -6, -7]
    table = synthetic_record(stimulus, ramp_codes(stimulus), trim)
    record = converter.read_record(write_table(tmp_path / "logic.txt", table), CORNER.vdd)
    assert list(converter.trim_codes(record, stimulus)) == trim


def test_late_cal_done_stops_the_bench(tmp_path):
    stimulus = converter.converter_stimulus(8)
    table = synthetic_record(stimulus, ramp_codes(stimulus), done_edge=41)
    record = converter.read_record(write_table(tmp_path / "logic.txt", table), CORNER.vdd)
    assert record.trim_cycles() == 41


def test_missing_table_fails(tmp_path):
    with pytest.raises(converter.BenchError, match="was not written"):
        converter.read_table(tmp_path / "logic.txt", 21)


def test_nan_in_table_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(converter.BenchError):
        converter.read_table(path, 2)


def test_bench_needs_the_signoff_environment(monkeypatch):
    for name in ("CORNER", "VDD", "VREFP", "VREFN", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert converter.main(["converter"]) == 1


def test_vin_source_follows_the_steps_and_the_sine():
    stimulus = converter.sine_stimulus()
    start = stimulus.sine_start
    quarter = 1 / converter.sine_frequency() / 4
    times = np.array([converter.step_time(stimulus.before) - 1e-9, start - 1e-12, start + quarter,
                      start + 3 * quarter])
    values = converter.vin_source(stimulus, times)
    assert values[0] == pytest.approx(converter.SINE_CENTRE)
    assert values[1] == pytest.approx(converter.HIGH_MARKER)
    # the source is sin(0 -A ...), so the first quarter period goes down
    assert values[2] == pytest.approx(converter.SINE_CENTRE - converter.SINE_AMPLITUDE, abs=2e-3)
    assert values[3] == pytest.approx(converter.SINE_CENTRE + converter.SINE_AMPLITUDE, abs=2e-3)
