#-------------------------------------------------------------------------------
# __main__.py         characterisation of the logic cells
#-------------------------------------------------------------------------------

import argparse
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import CharacteriseError, cells, library, liberty
from .runner import CEILING, Runner

BIAS = "cml_bias_x1"
LOAD = "cml_buf_x1"


def netlists(folder, names):
    paths = []
    for name in dict.fromkeys(list(names) + [BIAS, LOAD]):
        path = Path(folder, f"{name}.spice").resolve()
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}: run signoff extract first")
        paths.append(path)
    return paths


def one_cell(runner, cell, corner, paths):
    if not cell.pairs:
        return {"static": cells.bias_static(runner, cell, corner, paths)}
    found = {"tables": cells.tables(runner, cell, corner, paths)}
    found["static"] = cells.static(runner, cell, corner, paths)
    found["bias_capacitance"] = cells.bias_capacitance(runner, cell, corner, paths,
                                                       found["static"]["vbn"])
    found["toggle_ghz"] = {pin: cells.toggle_rate(runner, cell, corner, paths, pin)
                           for pin in cell.toggled}
    found["max_load_pf"] = {pin: cells.max_load(runner, cell, corner, paths, pin)
                            for pin in cell.toggled}
    if cell.latch:
        found["constraints"] = cells.constraints(runner, cell, corner, paths)
    return found


def summary(cell, corner, found):
    """The figures a datasheet needs, in plain units."""
    if not cell.pairs:
        state = found["static"]["states"][0]
        return {"supply_ua": state["current"] * 1e6, "vbn_v": found["static"]["vbn"],
                "leakage_nw": [corner.vdd * state["current"] * 1e9]}
    tables = found["tables"]
    middle = cells.MIDDLE
    states = found["static"]["states"]
    levels = cells.worst_levels(cell, corner.vdd, states)
    delays = {f"{related}-{out}/{kind}": rows[middle[0]][middle[1]] * 1e12
              for (related, out, kind), rows in tables["delay"].items()}
    constraints = {f"{kind}/{edge}": rows[0][0] * 1e12
                   for (kind, edge), rows in found.get("constraints", {}).items()}
    return {"swing_mv": levels["swing"] * 1e3,
            "voh_drop_mv": levels["voh_drop"] * 1e3,
            "vol_drop_mv": levels["vol_drop"] * 1e3,
            "tail_ua": max(state["current"] for state in states) * 1e6,
            "leakage_nw": [corner.vdd * state["current"] * 1e9 for state in states],
            "delay_ps": delays,
            "slew_ns": cells.middle()[0],
            "load_pf": cells.middle()[1],
            "capacitance_ff": {f"{pin}/{edge}": value * 1e15
                               for (pin, edge), value in tables["capacitance"].items()},
            "toggle_ghz": found["toggle_ghz"],
            "max_load_pf": found["max_load_pf"],
            "constraint_ps": constraints,
            "vbn_v": found["static"]["vbn"],
            "states": [{"state": state["state"], "supply_ua": state["current"] * 1e6,
                        "drop_mv": {pin: (corner.vdd - level) * 1e3
                                    for pin, level in state["levels"].items()}}
                       for state in states]}


class Tally:
    """Runs of one cell, counted as they are handed to the runner."""

    def __init__(self, runner):
        self.runner = runner
        self.runs = 0

    def submit(self, *args, **keywords):
        self.runs += 1
        return self.runner.submit(*args, **keywords)

    def run(self, *args, **keywords):
        return self.submit(*args, **keywords).result()


class Progress:
    """One line as each cell finishes at a corner."""

    def __init__(self, jobs, runs):
        self.jobs = jobs
        self.runs = runs
        self.done_jobs = 0
        self.done_runs = 0
        self.lock = threading.Lock()

    def line(self, corner, cell, tally):
        with self.lock:
            self.done_jobs += 1
            self.done_runs += tally.runs
            return (f"characterise: {corner} {cell.name} done, {tally.runs} of "
                    f"{cells.planned(cell)} planned runs ({self.done_jobs} of {self.jobs} cells "
                    f"and corners, {self.done_runs} of {self.runs} runs)")


def counted_cell(runner, cell, corner, paths, progress):
    tally = Tally(runner)
    found = one_cell(tally, cell, corner, paths)
    print(progress.line(corner.name, cell, tally), flush=True)
    return found


def one_corner(runner, names, corner, config, folder, out, progress):
    start = time.monotonic()
    paths = netlists(folder, names)
    described = [library.cell(name, config) for name in names]
    with ThreadPoolExecutor(max_workers=len(described)) as threads:
        jobs = {cell.name: threads.submit(counted_cell, runner, cell, corner, paths, progress)
                for cell in described}
        results = {name: job.result() for name, job in jobs.items()}
    source = ", ".join(str(path.relative_to(Path.cwd())) if path.is_relative_to(Path.cwd())
                       else str(path) for path in paths)
    liberty.write(Path(out) / f"ignis_cml_{corner.name}.lib", corner, described, results, source)
    seconds = time.monotonic() - start
    report = {"corner": corner.name, "runs": runner.count(corner.name), "seconds": round(seconds, 1),
              "workers": runner.workers,
              "cells": {cell.name: summary(cell, corner, results[cell.name]) for cell in described}}
    (Path(out) / f"ignis_cml_{corner.name}.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.characterise")
    parser.add_argument("--cells", nargs="+", default=["cml_buf_x1", "cml_and2_x1", "cml_dlat_x1", "cml_bias_x1"])
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--config", default="signoff/cml.toml")
    parser.add_argument("--limits", default="signoff/cml.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--ceiling", type=int, default=CEILING)
    args = parser.parse_args(argv)

    try:
        corners = library.corners(args.limits)
        if args.corners:
            unknown = set(args.corners) - {corner.name for corner in corners}
            if unknown:
                raise CharacteriseError(f"no corner {', '.join(sorted(unknown))} in {args.limits}")
            corners = [corner for corner in corners if corner.name in args.corners]
        described = [library.cell(name, args.config) for name in args.cells]
        progress = Progress(len(described) * len(corners),
                            len(corners) * sum(cells.planned(cell) for cell in described))
        runner = Runner(args.work, args.workers, args.ceiling)
        try:
            with ThreadPoolExecutor(max_workers=len(corners)) as threads:
                jobs = [threads.submit(one_corner, runner, args.cells, corner, args.config,
                                       args.netlists, args.out, progress) for corner in corners]
                reports = [job.result() for job in jobs]
        finally:
            runner.close()
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for report in reports:
        print(f"characterise: {report['corner']}: {report['runs']} ngspice runs in "
              f"{report['seconds']:.0f} s on {report['workers']} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
