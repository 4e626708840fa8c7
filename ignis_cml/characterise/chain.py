#-------------------------------------------------------------------------------
# chain.py            stage openings of the chain bench
#-------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from . import CharacteriseError
from .cells import MIN_SWING, NoBits, opening
from .waveform import Waves

PERIODS = 10
SKIP    = 2
NAMED   = {1.28e9: "open_1g28_mv", 2.56e9: "open_2g56_mv"}
FIRST   = {1.28e9: "open1_1g28_mv"}


def rates(deck):
    """The rates of the deck's foreach loop, in the deck's order."""
    try:
        text = Path(deck).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {deck}: {problem}") from None
    loops = re.findall(r"^\s*foreach\s+rate\s+(.+)$", text, re.M)
    if len(loops) != 1:
        raise CharacteriseError(f"{deck} has {len(loops)} foreach rate loops")
    words = loops[0].split()
    try:
        return words, [float(word) for word in words]
    except ValueError:
        raise CharacteriseError(f"{deck}: a rate of '{loops[0]}' is no number") from None


def judge(text, rate, stage=5):
    """A stage's opening in volts, or 0 when it does not toggle at the input rate."""
    waves = Waves(text)
    period = 1 / rate
    try:
        worst, crossings = opening(waves, f"a{stage}", f"an{stage}", SKIP * period, PERIODS * period)
    except NoBits:
        return 0.0, 0
    expected = 2 * (PERIODS - SKIP)
    if abs(crossings - expected) > 1:
        return 0.0, crossings
    return worst, crossings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.characterise.chain")
    parser.add_argument("--deck", default="benches/chain.sp")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        words, values = rates(args.deck)
        missing = [rate for rate in NAMED if rate not in values]
        if missing:
            raise CharacteriseError(f"the rate list lacks {', '.join(f'{rate:g}' for rate in missing)}")
        openings, first = {}, {}
        for word, rate in zip(words, values):
            path = Path(args.folder) / f"chain_{word}"
            if not path.is_file():
                raise CharacteriseError(f"no waveform {path}")
            text = path.read_text()
            worst, crossings = judge(text, rate)
            if worst == 0.0:
                print(f"chain: stage 5 does not toggle at {rate / 1e9:g} GHz ({crossings} crossings)")
            openings[rate] = worst
            if rate in FIRST:
                first[rate] = judge(text, rate, stage=1)[0]
    except CharacteriseError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    for rate, name in NAMED.items():
        print(f"{name} = {openings[rate] * 1e3:.2f}")
    for rate, name in FIRST.items():
        print(f"{name} = {first[rate] * 1e3:.2f}")
    passing = [rate for rate, worst in openings.items() if worst >= MIN_SWING]
    if passing:
        print(f"max_ghz = {max(passing) / 1e9:.2f}")
    else:
        print("chain: no rate of the list opens 250 mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
