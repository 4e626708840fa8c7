#-------------------------------------------------------------------------------
# search.py           bisection from a checked bracket
#-------------------------------------------------------------------------------

from . import CharacteriseError

STEPS = 10


def bisect(passes, good, bad, steps=STEPS):
    """The last passing value of a pass/fail boundary between good and bad.

    Both ends are run first: good must pass and bad must fail, or there is no
    boundary between them. good may lie above or below bad."""
    if not passes(good):
        raise CharacteriseError(f"the bracket's passing end {good:g} fails")
    if passes(bad):
        raise CharacteriseError(f"the bracket's failing end {bad:g} passes")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good
