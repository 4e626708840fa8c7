#-------------------------------------------------------------------------------
# fake_ngspice.py     stand-in ngspice driven by lines of the deck
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text().splitlines()
status = 0
for line in deck:
    if not line.startswith("*fake "):
        continue
    verb, _, rest = line[len("*fake "):].partition(" ")
    if verb == "say":
        print(rest)
    elif verb == "copy":
        name, source = rest.split()
        Path(name).write_text(Path(source).read_text())
    elif verb == "exit":
        status = int(rest)
sys.exit(status)
