#-------------------------------------------------------------------------------
# divider.py          Q openings of the divide-by-two bench
#-------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import CharacteriseError
from .cells import MIN_SWING, NoBits, opening
from .chain import rates
from .waveform import Waves

PERIODS = 10
SKIP    = 2
NAMED   = {1.28e9: "open_1g28_mv", 2.56e9: "open_2g56_mv"}
SLOW    = 0.25e9                                  # Hz, clock of the slow-edge run


def judge(text, rate):
    """Opening of Q in volts, or 0 when Q does not cross once a clock period."""
    waves = Waves(text)
    period = 1 / rate
    try:
        worst, crossings = opening(waves, "q", "qn", SKIP * period, PERIODS * period)
    except NoBits:
        return 0.0, 0
    if abs(crossings - (PERIODS - SKIP)) > 1:
        return 0.0, crossings
    return worst, crossings


def judged(folder, name, rate):
    """Opening of one waveform file; a missing or unreadable file is refused."""
    path = Path(folder) / f"divider_{name}"
    if not path.is_file():
        raise CharacteriseError(f"no waveform {path}")
    try:
        worst, crossings = judge(path.read_text(), rate)
    except (CharacteriseError, OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path.name}: {error}") from None
    if worst == 0.0:
        print(f"divider: Q does not divide a {rate / 1e9:g} GHz clock in {path.name} "
              f"({crossings} crossings, {PERIODS - SKIP} expected)")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.characterise.divider")
    parser.add_argument("--deck", default="benches/divider.sp")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        words, values = rates(args.deck)
        missing = [rate for rate in NAMED if rate not in values]
        if missing:
            raise CharacteriseError(f"the rate list lacks {', '.join(f'{rate:g}' for rate in missing)}")
        openings = {rate: judged(args.folder, word, rate) for word, rate in zip(words, values)}
        slow = judged(args.folder, "slow", SLOW)
    except CharacteriseError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    for rate, name in NAMED.items():
        print(f"{name} = {openings[rate] * 1e3:.2f}")
    print(f"open_slow_mv = {slow * 1e3:.2f}")
    passing = [rate for rate, worst in openings.items() if worst >= MIN_SWING]
    if passing:
        print(f"max_ghz = {max(passing) / 1e9:.2f}")
    else:
        print("divider: no clock rate of the list opens 250 mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
