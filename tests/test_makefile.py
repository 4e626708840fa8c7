#-------------------------------------------------------------------------------
# test_makefile.py    goals of the README's two commands
#-------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BUILD = ["venvs", "spice", "layout", "extract", "kpex", "verilog", "characterise"]


def dry_run(*goals, env=None):
    return subprocess.run(["make", "-pn", *goals], cwd=ROOT, capture_output=True, text=True,
                          env=env or dict(os.environ))


def commands(text):
    """The dry run's command lines, ahead of the printed data base."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.startswith("# ")]
    return lines[:ends[0]] if ends else lines


def stages(text):
    """Targets of the timed stages, in the order the goal runs them."""
    found = []
    for line in commands(text):
        match = re.search(r"make --no-print-directory ([\w ]+);", line)
        if match:
            found += match[1].split()
    return found


def recipe(text, target):
    match = re.search(rf"^{target}:.*\n((?:#.*\n)*)((?:\t.*\n)+)", text, re.M)
    assert match, f"no recipe for {target}"
    return match[2]


def test_default_goal_is_all():
    done = dry_run()
    assert done.returncode == 0, done.stderr
    assert ".DEFAULT_GOAL := all" in done.stdout.splitlines()


def test_default_goal_builds_every_view_and_signs_off():
    done = dry_run()
    assert stages(done.stdout) == BUILD + ["signoff"]
    assert "signoff run signoff/cml.toml" in recipe(done.stdout, "signoff")


def test_test_goal_runs_the_tests_before_signoff():
    done = dry_run("test")
    assert stages(done.stdout) == BUILD + ["check", "signoff"]
    assert "-m pytest" in recipe(done.stdout, "check")


def test_every_stage_is_timed():
    done = dry_run()
    timed = [line for line in commands(done.stdout) if 'echo "stage ' in line]
    assert [re.search(r'echo "stage (\w+):', line)[1] for line in timed] == \
        ["venvs", "build", "characterisation", "signoff"]


def test_missing_kit_fails():
    done = dry_run(env=dict(os.environ, PDK_ROOT=""))
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_wrong_kit_fails(tmp_path):
    done = dry_run(env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert done.returncode != 0
    assert "holds no ihp-sg13g2 kit" in done.stderr


def test_ci_calls_the_readme_test_command():
    ci = (ROOT / ".ci" / "run").read_text()
    readme = (ROOT / "README.md").read_text()
    assert "`make test`" in readme
    assert re.search(r"^make test$", ci, re.M)
