import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SKIPPED = {".git", "__pycache__", ".pytest_cache"}

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

DECKS = ["ladder", "trim", "kick", "reference", "decision", "sampling"]


def tree(top):
    """Every file under top with its size and modification time, without the test's own caches."""
    found = {}
    for folder, names, files in os.walk(top):
        names[:] = [name for name in names if name not in SKIPPED]
        for name in files:
            path = Path(folder) / name
            status = path.stat()
            found[path] = (status.st_size, status.st_mtime_ns)
    return found


def bench_environment(monkeypatch, tmp_path, folder):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text(f"#!/bin/sh\nexec python3 {CASES / 'fake_ngspice.py'} \"$@\"\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text((CASES / "model_header.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("DIR", folder), ("HEADER", header), ("NETLIST", netlist), ("CORNER", "tt_1v20_27"),
                        ("SEED", "1")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_model_bench_writes_only_its_own_folder_and_simulates_every_run(monkeypatch, tmp_path, capsys):
    before = tree(ROOT)
    for run in ("first", "second"):
        folder = tmp_path / run
        bench_environment(monkeypatch, tmp_path, folder)
        assert model.main([]) == 0, capsys.readouterr().err
        assert "sndr_db = " in capsys.readouterr().out
        # a second run in a row simulates every deck again
        assert (folder / "ngspice_calls.txt").read_text().split() == DECKS
    assert tree(ROOT) == before
    written = {path.parent.name for path in tree(tmp_path) if "tools" not in path.parts}
    assert written == {"first", "second", tmp_path.name}
