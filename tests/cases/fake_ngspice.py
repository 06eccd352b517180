#!/usr/bin/env python3
"""Stand-in for ngspice in the bench isolation test: prints the canned log of the deck's
block run, and counts every call in the run folder."""
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
LOGS = {"ladder": "model_ladder.log", "trim": "model_trim.log", "kick": "model_kick.log",
        "decision": "model_decision_both.log", "sampling": "model_sampling.log"}
REFERENCE = "offset_before_t1_mv = -0.125\noffset_before_t8_mv = -0.375\noffset_before_t15_mv = -0.375\n"

deck = Path(sys.argv[-1])
if not deck.is_file():
    sys.exit(f"fake ngspice: no deck {deck}")
with open("ngspice_calls.txt", "a") as calls:
    calls.write(deck.stem + "\n")
if deck.stem == "reference":
    sys.stdout.write(REFERENCE)
else:
    sys.stdout.write((CASES / LOGS[deck.stem]).read_text())
