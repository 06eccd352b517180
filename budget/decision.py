#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# the thermometer register samples on the falling clk_cmp edge, so the decision window is
# the clock's high time in the timed rising cycle
READOUT = """
* clock high time and overdrive, for the budget
if failed = 0
  let level = @vsup[dc] / 2
  let high = -1
  meas tran high trig v(clk_cmp) val=$&level td=$&start_rise rise=1 targ v(clk_cmp) val=$&level td=$&start_rise fall=1
  if high gt 0
    let x = high * 1e9
    echo clock_high_ns = $&x
  end
  let x = overdrive * 1e3
  echo overdrive_mv = $&x
end
"""


class DeckError(ValueError):
    pass


def compose(bench, overdrive):
    """The decision bench at another overdrive (V), with setup.sp after its title line and
    the clock's high time read out at the end of its control section."""
    title, newline, body = bench.partition("\n")
    if not newline or not title.strip() or title.startswith((".", "*")):
        raise DeckError("the bench has no title line")
    if not overdrive > 0:
        raise DeckError(f"overdrive {overdrive:g} V is not positive")
    for pattern, what in ((r"^\.csparam overdrive=.*$", "'.csparam overdrive=' line"), (r"^\.endc\s*$", ".endc line")):
        found = len(re.findall(pattern, body, re.MULTILINE))
        if found != 1:
            raise DeckError(f"the bench has {found} {what}s where one is expected")
    body = re.sub(r"^\.csparam overdrive=.*$", f".csparam overdrive={overdrive:g}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.endc\s*$", lambda _: READOUT.lstrip("\n") + ".endc", body, flags=re.MULTILINE)
    return f"{title}\n.include setup.sp\n{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="decision.py",
                                     description="Writes the decision bench at another overdrive.")
    parser.add_argument("bench", help="the decision bench, benches/decision.sp")
    parser.add_argument("--overdrive", type=float, required=True, help="overdrive in V")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = compose(Path(args.bench).read_text(encoding="utf-8"), args.overdrive)
    except (OSError, DeckError) as error:
        print(f"decision.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
