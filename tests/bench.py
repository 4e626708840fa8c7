#-------------------------------------------------------------------------------
# bench.py            ngspice runner for the project's benches
#-------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from ignis_cml.characterise import CharacteriseError
from ignis_cml.characterise.runner import kit_folder, number

ROOT = Path(__file__).resolve().parents[1]

#  name   mos       res        temp  vdd
CORNERS = {
    "tt": ("mos_tt", "res_typ", 25,  1.2),
    "ss": ("mos_ss", "res_wcs", 125, 1.08),
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def kit_models():
    try:
        return kit_folder()
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def deck_body(path):
    """A bench deck without its title line and .end."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run(body, cells, corner, folder):
    """Runs a bench body with the given cell netlists at a corner; returns its figures."""
    mos, res, temp, vdd = CORNERS[corner]
    models = kit_models()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    deck = [f"* bench at {corner}",
            f".lib cornerMOSlv.lib {mos}",
            f".lib cornerRES.lib {res}",
            f".temp {temp}",
            f".param vdd={vdd}"]
    deck += [Path(cell).read_text() if isinstance(cell, Path) else cell for cell in cells]
    deck += [body, ".end", ""]
    (folder / "run.sp").write_text("\n".join(deck))

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if "error" in line.lower() and not FIGURE.match(line.strip())]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed at {corner}: " + "; ".join(errors[:3]))

    return figures(log)


def figures(log):
    """Every 'name = value' line of a log; a value that is no finite number is refused."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = number(match[1], match[2])
            except CharacteriseError as error:
                raise BenchError(str(error)) from None
    return found


def rppd_ohm(folder, corner, width, length):
    """Resistance of one rppd body at a corner, from an operating point."""
    body = "\n".join([
        "vr top 0 {vdd}",
        f"xr top 0 0 rppd w={width}u l={length}u",
        ".control",
        "op",
        "let ohm = v(top)/(-i(vr))",
        'echo "ohm = $&ohm"',
        ".endc"])
    return run(body, [], corner, folder)["ohm"]
