#-------------------------------------------------------------------------------
# runner.py           ngspice runs in worker folders, counted
#-------------------------------------------------------------------------------

import math
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import CharacteriseError

CEILING = 2000
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise CharacteriseError(f"no ngspice set-up in {folder}")
    return folder


def number(name, text):
    """A printed figure as a float; NAN and INF, which ngspice prints, are refused."""
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"figure {name} is no number: {text}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"figure {name} is not finite: {text}")
    return value


class Result:
    def __init__(self, log, folder):
        self.log = log
        self.folder = Path(folder)

    def figures(self, names):
        """The printed figures 'name = value'; each name must appear once, as a number."""
        found = {}
        for line in self.log.splitlines():
            match = FIGURE.match(line.strip())
            if not match or match[1] not in names:
                continue
            if match[1] in found:
                raise CharacteriseError(f"figure {match[1]} is printed twice")
            found[match[1]] = number(match[1], match[2])
        missing = [name for name in names if name not in found]
        if missing:
            raise CharacteriseError("ngspice printed no " + ", ".join(missing))
        return found


class Runner:
    """Runs decks on a fixed set of workers, each with its own folder.

    The count of runs is kept per corner, and a run past the ceiling stops
    the characterisation."""

    def __init__(self, folder, workers=None, ceiling=CEILING, command=("ngspice", "-b")):
        self.folder = Path(folder)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.ceiling = ceiling
        self.command = list(command)
        self.counts = {}
        self._lock = threading.Lock()
        self._free = queue.Queue()
        init = kit_folder() / ".spiceinit"
        for index in range(self.workers):
            place = self.folder / f"worker{index}"
            place.mkdir(parents=True, exist_ok=True)
            shutil.copy(init, place / ".spiceinit")
            self._free.put(place)
        self._pool = ThreadPoolExecutor(max_workers=self.workers)

    def close(self):
        self._pool.shutdown(wait=True, cancel_futures=True)

    def count(self, corner):
        with self._lock:
            return self.counts.get(corner, 0)

    def _take(self, corner):
        with self._lock:
            used = self.counts.get(corner, 0) + 1
            if used > self.ceiling:
                raise CharacteriseError(f"run {used} at {corner} is past the ceiling of "
                                        f"{self.ceiling} runs a corner")
            self.counts[corner] = used

    def _run(self, deck, corner, outputs):
        place = self._free.get()
        try:
            for name in outputs:
                (place / name).unlink(missing_ok=True)
            (place / "run.sp").write_text(deck)
            env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
            done = subprocess.run(self.command + ["run.sp"], cwd=place, env=env,
                                  capture_output=True, text=True)
            log = done.stdout + done.stderr
            (place / "run.log").write_text(log)
            trouble = [line for line in log.splitlines()
                       if re.search(r"\berror\b|simulation interrupted|timestep too small",
                                    line, re.I)]
            if done.returncode != 0 or trouble:
                raise CharacteriseError(f"ngspice failed at {corner} in {place}: "
                                        + "; ".join(trouble[:3] or [f"exit {done.returncode}"]))
            texts = {}
            for name in outputs:
                path = place / name
                if not path.is_file():
                    raise CharacteriseError(f"ngspice wrote no {name} at {corner}")
                texts[name] = path.read_text()
            return Result(log, place), texts
        finally:
            self._free.put(place)

    def submit(self, deck, corner, outputs=()):
        """Queues one run; the future gives (Result, {output: text})."""
        self._take(corner)
        return self._pool.submit(self._run, deck, corner, tuple(outputs))

    def run(self, deck, corner, outputs=()):
        return self.submit(deck, corner, outputs).result()
