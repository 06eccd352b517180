import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("kick", ROOT / "benches" / "kick.py")
kick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kick)

HEADER = """* tt_1v20_27
.lib /kit/cornerMOSlv.lib mos_tt{suffix}
.option seed=1 method=gear klu
.temp 27
.param vdd=1.2
.param vrefp=1.05
.param vrefn=0.65
"""
LOG = "shift_c1_mv = -1.8971\nshift_mv = -1.8971\nshift_c8_mv = 0.12644\nshift_mv = 0.12644\n" \
      "shift_c15_mv = -1.3521\nshift_mv = -1.3521\n"


def environment(tmp_path, monkeypatch, suffix=""):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(suffix=suffix))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_prints_each_comparator_and_the_row_figure(tmp_path, monkeypatch, capsys):
    environment(tmp_path, monkeypatch)
    decks = []
    monkeypatch.setattr(kick.model, "simulate_shared", lambda name, deck, folder: decks.append(deck) or LOG)
    assert kick.main() == 0
    out = capsys.readouterr().out.split("\n")
    assert out[:3] == ["shift_c1_mv = -1.8971", "shift_c8_mv = 0.12644", "shift_c15_mv = -1.3521"]
    assert out[3:6] == ["shift_mv = -1.8971", "shift_mv = 0.12644", "shift_mv = -1.3521"]
    # the deck runs on the plain header, as the model's own kick run does
    assert "header_plain.spice" in decks[0] and "akacat kick" in decks[0]


def test_a_mismatch_sample_fails(tmp_path, monkeypatch, capsys):
    environment(tmp_path, monkeypatch, suffix="_mismatch")
    assert kick.main() == 1
    assert "without mismatch" in capsys.readouterr().err


def test_a_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert kick.main() == 1
    assert "SIGNOFF_" in capsys.readouterr().err


def test_a_garbled_log_fails(tmp_path, monkeypatch, capsys):
    environment(tmp_path, monkeypatch)
    monkeypatch.setattr(kick.model, "simulate_shared", lambda name, deck, folder: "shift_c1_mv = oops\n")
    assert kick.main() == 1
    assert "kick.py: error" in capsys.readouterr().err
