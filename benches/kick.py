#!/usr/bin/env python3
"""The core kick row: benches/kick.sp at signoff's corner without mismatch. The deck runs as one
of the model's kept block runs, so the converter's and the model's runs at the same corner and
this row share one simulation."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
from converter import BenchError  # noqa: E402


def main(argv=None):
    try:
        names = model.signoff_names("DIR", "HEADER", "NETLIST")
        folder, netlist = Path(names["DIR"]), Path(names["NETLIST"])
        header = model.read_header(names["HEADER"])
        if header.mismatch:
            raise BenchError("the kick row is taken without mismatch")
        if not netlist.is_file():
            raise BenchError(f"{netlist} does not exist")
        plain = model.plain_header(header, folder)
        deck = model.with_includes(model.deck_text(model.BENCHES / "kick.sp"), plain, netlist)
        kick = model.read_kick(model.simulate_shared("kick", deck, folder))
    except BenchError as error:
        print(f"kick.py: error: {error}", file=sys.stderr)
        return 1
    for tap in model.KICK_TAPS:
        print(f"shift_c{tap}_mv = {kick[tap] * 1e3:.5g}")
    for tap in model.KICK_TAPS:
        print(f"shift_mv = {kick[tap] * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
