import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

HEAD = ["* cell, extracted by Magic\n", ".subckt cell a b c vdd vss\n"]
TAIL = [".ends cell\n"]


def finger(name, drain, gate, source, width="0.6u", length="0.6u", area="0.114p", model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} vss {model} ad={area} pd=0.98u as={area} ps=0.98u "
            f"w={width} l={length} pre_layout=0\n")


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def value(words, key):
    return merge.number(next(w.split("=")[1] for w in words if w.startswith(key + "=")))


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
