import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = ".param vdd=1.2 vrefp=1.05 vrefn=0.65\n"
TRIM_TAPS = (1, 8, 15)

# the stand-in comparators: threshold = tap + gain (tap - 0.85) - step k code,
# with k = 1 + 0.002 (T - 27 C)
GAIN = 0.2
STEP_MV = 2.0
TEMPERATURES = {"after": 27, "cold": -40, "hot": 125}


def run_deck(tmp_path, bench, comparator):
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    stubs = (CASES / "bench_kit_stubs.spice").read_text() + (CASES / comparator).read_text()
    deck = tmp_path / bench
    deck.write_text(f"{title}\n{PARAMS}{stubs}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figures(log):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        found.setdefault(name, []).append(float(value))
    return found


def offset_mv(tap):
    return 1000 * GAIN * (0.025 * tap + 0.65 - 0.85)


def search(offset):
    """The logic's search on the stand-in: sign first, then magnitude bits 2, 1 and 0."""
    first = offset < 0
    sign = -1 if first else 1
    magnitude = 0
    for bit in (4, 2, 1):
        code = sign * (magnitude + bit)
        if (offset - STEP_MV * code < 0) == first:
            magnitude += bit
    return sign * magnitude


def test_search_model():
    assert search(35.0) == 7
    assert search(-15.0) == -7
    assert search(5.0) == 2
    assert search(-5.0) == -2
    assert search(0.0) == 0


def test_trim_offsets_beyond_the_first_window(tmp_path):
    found = figures(run_deck(tmp_path, "trim.sp", "bench_comparator_clocked.spice"))
    for tap in TRIM_TAPS:
        offset = offset_mv(tap)
        code = search(offset)
        # half a bisection step: 0.5 mV before the trim, 0.25 mV after it
        assert found[f"offset_before_t{tap}_mv"][0] == pytest.approx(offset, abs=0.26)
        assert found[f"trim_code_t{tap}"][0] == code
        for phase, temperature in TEMPERATURES.items():
            residual = offset - STEP_MV * (1 + 0.002 * (temperature - 27)) * code
            assert found[f"offset_{phase}_t{tap}_mv"][0] == pytest.approx(residual, abs=0.13)


def test_trim_prints_its_time_points_and_one_attempt(tmp_path):
    log = run_deck(tmp_path, "trim.sp", "bench_comparator_clocked.spice")
    found = re.findall(r"^trim: (\d+) time points in 1 attempt$", log, re.MULTILINE)
    assert len(found) == 1 and int(found[0]) > 100


def test_trim_coded_residual_in_place_of_the_search(tmp_path):
    text = (ROOT / "benches" / "trim.sp").read_text()
    text = text.replace(".csparam coded_residual=0", ".csparam coded_residual=1")
    text = text.replace(".csparam last_phase=4", ".csparam last_phase=2")
    (tmp_path / "coded.sp").write_text(text)
    bench = tmp_path / "coded.sp"
    found = figures(run_deck(tmp_path, bench, "bench_comparator_clocked.spice"))
    for tap in TRIM_TAPS:
        offset = offset_mv(tap)
        before = found[f"offset_before_t{tap}_mv"][0]
        assert before == pytest.approx(offset, abs=0.26)
        # the code that a 2.5 mV unit asks for, at least one and at most seven
        code = max(1, min(7, round(abs(before) / 2.5))) * (1 if before >= 0 else -1)
        assert found[f"trim_code_t{tap}"][0] == code
        assert found[f"offset_after_t{tap}_mv"][0] == pytest.approx(offset - STEP_MV * code, abs=0.13)
        assert f"offset_cold_t{tap}_mv" not in found


def test_trim_prints_nothing_beyond_its_widest_window(tmp_path):
    text = (CASES / "bench_comparator_clocked.spice").read_text().replace("gain=0.2", "gain=1.2")
    (tmp_path / "far.spice").write_text(text)
    far = Path(tmp_path / "far.spice")
    log = run_deck(tmp_path, "trim.sp", far)
    assert "left its widest window" in log
    assert not any(name.startswith("offset_") for name in figures(log))


def test_decision_time_of_a_known_edge(tmp_path):
    found = figures(run_deck(tmp_path, "decision.sp", "bench_comparator_clocked.spice"))
    assert len(found["time_low_ns"]) == 2
    assert len(found["time_high_ns"]) == 2
    assert len(found["time_ns"]) == 4
    # 0.5 ns ln 2 after the clock crosses vdd / 2
    for value in found["time_ns"]:
        assert value == pytest.approx(0.347, abs=0.03)


def test_decision_at_a_second_overdrive(tmp_path):
    text = (ROOT / "benches" / "decision.sp").read_text()
    (tmp_path / "small.sp").write_text(text.replace(".csparam overdrive_small=0", ".csparam overdrive_small=0.001"))
    found = figures(run_deck(tmp_path, tmp_path / "small.sp", "bench_comparator_clocked.spice"))
    assert len(found["time_low_small_ns"]) == 2
    assert len(found["time_high_small_ns"]) == 2
    assert len(found["time_ns"]) == 4
    for value in found["time_low_small_ns"] + found["time_high_small_ns"]:
        assert value == pytest.approx(0.347, abs=0.03)


def test_decision_prints_nothing_when_a_measurement_fails(tmp_path):
    log = run_deck(tmp_path, "decision.sp", "bench_comparator_untimed.spice")
    assert "measurement failed" in log
    assert not any(name.startswith("time") for name in figures(log))


@pytest.mark.parametrize("bench", ["trim.sp", "decision.sp"])
def test_a_transient_that_stops_early_prints_nothing(tmp_path, bench):
    # a source with no value after 30 ns aborts the transient there
    text = (CASES / "bench_comparator_clocked.spice").read_text().replace(
        "cq q vss 0.5p", "cq q vss 0.5p\nbstop stop vss v = time > 30n ? sqrt(-1) : 0\nrstop stop vss 1k")
    (tmp_path / "stopping.spice").write_text(text)
    log = run_deck(tmp_path, bench, tmp_path / "stopping.spice")
    assert "did not stop within 0.5 ns past its read time" in log
    assert "no figure is printed" in log
    assert not any(name.startswith(("offset_", "time")) for name in figures(log))
