import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

HEAD = ["* cell, extracted by Magic\n", ".subckt cell a b c vdd vss\n"]
TAIL = [".ends cell\n"]


def finger(name, drain, gate, source, width="0.6u", length="0.6u", area="0.114p", model="sg13_lv_nmos",
           source_area=None, drain_perimeter="0.98u", source_perimeter="0.98u"):
    source_area = source_area or area
    return (f"{name} {drain} {gate} {source} vss {model} ad={area} pd={drain_perimeter} as={source_area} "
            f"ps={source_perimeter} w={width} l={length} pre_layout=0\n")


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def value(words, key):
    return merge.number(next(w.split("=")[1] for w in words if w.startswith(key + "=")))


def junctions(lines):
    totals = defaultdict(lambda: [0.0, 0.0])
    for words in devices(lines):
        drain, source = words[1], words[3]
        totals[drain][0] += value(words, "ad")
        totals[drain][1] += value(words, "pd")
        totals[source][0] += value(words, "as")
        totals[source][1] += value(words, "ps")
    return totals


def assert_same_junctions(raw, merged):
    before, after = junctions(raw), junctions(merged)
    assert sorted(before) == sorted(after)
    for node, (area, perimeter) in before.items():
        assert after[node][0] == pytest.approx(area, rel=1e-9, abs=0), node
        assert after[node][1] == pytest.approx(perimeter, rel=1e-9, abs=0), node


def test_parallel_fingers_become_one_device():
    lines = HEAD + [finger("X0", "a", "b", "c"), finger("X1", "c", "b", "a"), finger("X2", "a", "b", "c"),
                    "Cw0 a b 1e-16\n"] + TAIL
    out = merge.merge(lines)
    (device,) = devices(out)
    assert value(device, "w") == pytest.approx(1.8e-6)
    assert value(device, "ng") == 3
    assert value(device, "ad") == pytest.approx(3 * 0.114e-12)
    assert value(device, "ps") == pytest.approx(3 * 0.98e-6)
    assert "Cw0 a b 1e-16\n" in out
    assert out[-1] == ".ends cell\n"


def test_reversed_finger_junctions_stay_on_their_nodes():
    lines = HEAD + [finger("X0", "a", "b", "c", area="0.3p", source_area="0.1p", drain_perimeter="2u"),
                    finger("X1", "c", "b", "a", area="0.5p", source_area="0.2p", source_perimeter="3u"),
                    finger("X2", "a", "b", "c", area="0.7p", source_area="0.4p")] + TAIL
    out = merge.merge(lines)
    (device,) = devices(out)
    assert device[1] == "a" and device[3] == "c"
    assert value(device, "ad") == pytest.approx(1.2e-12)
    assert value(device, "as") == pytest.approx(1.0e-12)
    assert value(device, "pd") == pytest.approx(5.98e-6)
    assert value(device, "ps") == pytest.approx(2.94e-6)
    assert_same_junctions(lines, out)


def test_extracted_tap_switches_keep_every_node_junction():
    lines = (CASES / "merge_tap_switches.spice").read_text().splitlines(True)
    out = merge.merge(lines)
    assert len(devices(out)) == 6
    assert_same_junctions(lines, out)

    # four pmos fingers with the gate on vss, one of them written tap first
    (device,) = [words for words in devices(out) if words[2] == "vss" and words[5] == "sg13_lv_pmos"]
    assert device[1] == "xpair_g_ref" and device[3] == "tap"
    assert value(device, "ad") == pytest.approx(6.84e-12)
    assert value(device, "as") == pytest.approx(9.54e-12)
    assert value(device, "pd") == pytest.approx(37.52e-6)
    assert value(device, "ps") == pytest.approx(56.12e-6)


def test_finger_shorted_to_itself_keeps_its_junctions():
    lines = HEAD + [finger("X0", "a", "a", "a", area="0.204p", source_area="16.0792p"),
                    finger("X1", "a", "a", "a", area="0.114p", source_area="0.204p")] + TAIL
    out = merge.merge(lines)
    assert len(devices(out)) == 1
    assert_same_junctions(lines, out)


def test_different_gates_lengths_or_models_stay_apart():
    lines = HEAD + [finger("X0", "a", "b", "c"), finger("X1", "a", "vdd", "c"),
                    finger("X2", "a", "b", "c", length="0.13u"),
                    finger("X3", "a", "b", "c", model="sg13_lv_pmos")] + TAIL
    assert len(devices(merge.merge(lines))) == 4


def test_unequal_fingers_sum_in_either_order():
    first = merge.merge(HEAD + [finger("X0", "a", "b", "c", width="1u"), finger("X1", "a", "b", "c", width="3u")] + TAIL)
    second = merge.merge(HEAD + [finger("X0", "a", "b", "c", width="3u"), finger("X1", "a", "b", "c", width="1u")] + TAIL)
    assert value(devices(first)[0], "w") == pytest.approx(4e-6)
    assert value(devices(second)[0], "w") == pytest.approx(4e-6)


@pytest.mark.parametrize("lines", [
    HEAD + ["X0 a b c vss sg13_lv_nmos w=0.6u\n"] + TAIL,
    HEAD + ["X0 a b c vss sg13_lv_nmos ad=x pd=1u as=1p ps=1u w=0.6u l=0.6u\n"] + TAIL,
    HEAD + ["X0 a b\n"] + TAIL,
    HEAD + [finger("X0", "a", "b", "c")],
    [finger("X0", "a", "b", "c")] + TAIL,
    HEAD + TAIL,
])
def test_garbled_input_fails(lines):
    with pytest.raises(merge.MergeError):
        merge.merge(lines)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
