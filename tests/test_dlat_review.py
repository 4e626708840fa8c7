#-------------------------------------------------------------------------------
# test_dlat_review.py latch review judging on stand-in runs
#-------------------------------------------------------------------------------

import bisect
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "benches" / "review"
CASES = ROOT / "tests" / "cases" / "dlat_review"
KIT   = ROOT / "tests" / "fixtures" / "dlat_review" / "models"
JUDGE = REVIEW / "dlat_review.py"
DECKS = ("dlat_hold.sp", "dlat_divider.sp", "dlat_clock_cap.sp", "dlat_setup.sp")
VDD = {"tt": 1.2, "ss": 1.08}
FREQ = 1.28e9
PERIODS = 24
SKIP = 4

#=== Stand-in figures ==========================================================

def hold_figures():
    figures = {"hold_ns": 100, "hold_d_swing_mv": 310}
    for stored in ("one", "zero"):
        figures.update({f"hold_{stored}_open_mv": 476.4, f"hold_{stored}_least_mv": 431.0,
                        f"hold_{stored}_voh_drop_mv": 26.9, f"hold_{stored}_vol_drop_mv": 456.4,
                        f"hold_{stored}_q_ripple_mv": 41.3, f"hold_{stored}_qn_ripple_mv": 63.8})
    return figures


def clock_figures():
    figures = {}
    for pin, charge in (("g", 5.92), ("gn", 5.45)):
        for level in ("high", "low"):
            figures[f"charge_{pin}_rise_d_{level}_fc"] = charge
            figures[f"charge_{pin}_fall_d_{level}_fc"] = -charge
    return figures


def text(figures, extra=""):
    # ngspice's own measure lines sit among the echoed figures
    return ("one_least           =  4.309706e-01 at=  2.646438e-09\n"
            + "".join(f"{name} = {value}\n" for name, value in figures.items()) + extra)


def setup_lines(rising, boundary=51, passing=(), first=20, last=90):
    """One line a run; runs from boundary on pass, and those in passing."""
    sign = 1 if rising else -1
    lines = []
    for setup in range(first, last + 1):
        stored = setup >= boundary or setup in passing
        after = 490.0 * sign if stored else -474.0 * sign
        lines.append(f"setup_run {1 if rising else 0} {setup} {setup} {-476.5 * sign} {after}")
    return "Note: no compatibility mode selected!\n" + "\n".join(lines) + "\n"


#=== Stand-in waveforms ========================================================
# Complementary nets with straight 30 ps edges centred on the crossing times.

def net(times, crossings, high, low, edge=30e-12):
    points = [(0.0, high)]
    level = high
    for crossing in crossings:
        other = low if level == high else high
        points += [(crossing - edge / 2, level), (crossing + edge / 2, other)]
        level = other
    points.append((times[-1] + 1, level))
    starts = [time for time, _ in points]
    values = []
    for time in times:
        index = min(max(1, bisect.bisect_right(starts, time)), len(points) - 1)
        (t0, v0), (t1, v1) = points[index - 1], points[index]
        values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
    return values


def divider_wave(vdd, clock=(26.0, 400.0), output=(30.0, 440.0), clock_crossings=None,
                 output_crossings=None, opening=None):
    """Clock and divider output between VDD less the given drops (mV)."""
    period = 1 / FREQ
    stop = PERIODS * period
    times = [index * 5e-12 for index in range(int(stop / 5e-12) + 2)]
    if clock_crossings is None:
        clock_times = [(k + 0.5) * period / 2 for k in range(2 * PERIODS)]
    else:
        span = (PERIODS - SKIP) * period
        clock_times = [SKIP * period + (k + 0.5) * span / clock_crossings
                       for k in range(clock_crossings)]
    if output_crossings is None:
        output_times = [(k + 0.5) * period for k in range(PERIODS)]
    else:
        span = (PERIODS - SKIP) * period
        output_times = [SKIP * period + (k + 0.5) * span / output_crossings
                        for k in range(output_crossings)]
    columns = {}
    for name, (high, low), crossings in (("ck", clock, clock_times), ("q", output, output_times)):
        high, low = vdd - high / 1000, vdd - low / 1000
        columns[name] = net(times, crossings, high, low)
        columns[name + "n"] = net(times, crossings, low, high)
    if opening is not None:
        # one high bit of Q sags to leave the given opening
        centre = (output_times[9] + output_times[10]) / 2
        low = vdd - output[1] / 1000
        for index, time in enumerate(times):
            if abs(time - centre) < 0.1 * period:
                columns["q"][index] = low + opening / 1000
    rows = [" time v(ck) v(ckn) v(q) v(qn)"]
    for index, time in enumerate(times):
        rows.append(f" {time:.8e} " + " ".join(f"{columns[name][index]:.8e}"
                                              for name in ("ck", "ckn", "q", "qn")))
    return "\n".join(rows) + "\n"


def divider_log(vdd):
    return f"divider_vdd_v = {vdd}\ndivider_freq_hz = {FREQ:g}\ndivider_periods = {PERIODS}\n"


#=== Work folder as the script leaves it =======================================

class Work:
    def __init__(self, folder):
        self.folder = folder
        self.logs = folder / "logs"
        self.logs.mkdir(parents=True)
        (folder / "decks").mkdir()
        shutil.copy(CASES / "cells.spice", folder / "cells.spice")
        for corner, vdd in VDD.items():
            self.write(f"hold_{corner}.log", text(hold_figures()))
            self.write(f"clock_{corner}.log", text(clock_figures()))
            self.write(f"divider_{corner}.log", divider_log(vdd))
            self.write(f"divider_{corner}.txt", divider_wave(vdd))
            for tag, rising in (("rise", True), ("fall", False)):
                shutil.copy(REVIEW / "dlat_setup.sp", folder / "decks" / f"setup_{tag}_{corner}.sp")
                self.write(f"setup_{tag}_{corner}.log", setup_lines(rising))

    def write(self, name, content):
        (self.logs / name).write_text(content)

    def judge(self):
        return subprocess.run([sys.executable, str(JUDGE), str(self.folder), str(KIT),
                               "--seconds", "1", "--processes", "10", "--workers", "3"],
                              capture_output=True, text=True)


@pytest.fixture
def work(tmp_path):
    return Work(tmp_path / "work")


def limit_row(output, name):
    rows = [line.split() for line in output.splitlines() if line.split()[:1] == [name]]
    assert len(rows) == 1, output
    return rows[0][1], rows[0][-1]


def figure(output, name):
    found = re.findall(rf"^\s*{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


#=== Stand-in runs pass ========================================================

def test_base_case(work):
    result = work.judge()
    assert result.returncode == 0, result.stderr
    out = result.stdout
    assert "290 ngspice transient runs in 10 ngspice processes" in out
    assert "limits missed: none" in out
    assert "with the legal levels: yes (tt yes, ss yes)" in out
    assert figure(out, "tt_setup_rise_ps") == 51
    assert figure(out, "ss_setup_fall_ps") == 51
    assert figure(out, "tt_clock_cap_largest_ff") == pytest.approx(5.92 / 0.31, abs=0.005)
    assert limit_row(out, "tt_divider_divides") == ("20", "pass")
    assert limit_row(out, "ss_clock_open_mv") == ("374.00", "pass")


# Cox = 8.854e-12 * 3.9 / 2.2404 nm = 15.41 fF/um2 over 11.2 um by 0.13 um
def test_hand_calculation(work):
    out = work.judge().stdout
    assert "G: 5 fingers, W = 11.20 um, L = 0.13 um" in out
    assert "Cox = 15.41 fF/um2" in out
    assert figure(out, "tt_g_hand_ff") == 22.44
    assert figure(out, "ss_g_hand_ff") == pytest.approx(22.44 / 1.04, abs=0.01)
    assert figure(out, "tt_g_largest_over_hand") == pytest.approx(5.92 / 0.31 / 22.44, abs=0.002)


#=== Limits, at or just inside and just past ===================================

@pytest.mark.parametrize("name, value, expected", [
    ("least_mv", 310.0, "pass"), ("least_mv", 309.99, "miss"),
    ("voh_drop_mv", 40.0, "pass"), ("voh_drop_mv", 40.01, "miss"),
    ("vol_drop_mv", 350.0, "pass"), ("vol_drop_mv", 349.99, "miss"),
])
@pytest.mark.parametrize("corner, stored", [("ss", "one"), ("tt", "zero")])
def test_hold_limits(work, corner, stored, name, value, expected):
    work.write(f"hold_{corner}.log", text(dict(hold_figures(), **{f"hold_{stored}_{name}": value})))
    result = work.judge()
    assert result.returncode == 0, result.stderr
    assert limit_row(result.stdout, f"{corner}_hold_{stored}_{name}")[1] == expected


@pytest.mark.parametrize("least, held, verdict", [(-12.0, "no", "miss"), (0.01, "yes", "pass")])
def test_flipped_state_caught(work, least, held, verdict):
    work.write("hold_ss.log", text(dict(hold_figures(), hold_zero_least_mv=least)))
    result = work.judge()
    assert result.returncode == 0, result.stderr
    assert limit_row(result.stdout, "ss_hold_zero_held") == (held, verdict)
    assert re.search(rf"^ss +0 +{held} ", result.stdout, re.M)
    if held == "no":
        assert "ss_hold_zero_held" in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("changes, name, expected", [
    ({"clock": (39.99, 400.0)}, "clock_voh_drop_mv", "pass"),
    ({"clock": (40.01, 400.0)}, "clock_voh_drop_mv", "miss"),
    ({"clock": (26.0, 350.01)}, "clock_vol_drop_mv", "pass"),
    ({"clock": (26.0, 349.99)}, "clock_vol_drop_mv", "miss"),
    ({"clock": (40.0, 290.01)}, "clock_open_mv", "pass"),
    ({"clock": (40.0, 289.99)}, "clock_open_mv", "miss"),
    ({"clock_crossings": 41}, "clock_toggles", "pass"),
    ({"clock_crossings": 42}, "clock_toggles", "miss"),
    ({"output_crossings": 19}, "divider_divides", "pass"),
    ({"output_crossings": 18}, "divider_divides", "miss"),
    ({"output_crossings": 21}, "divider_divides", "pass"),
    ({"output_crossings": 22}, "divider_divides", "miss"),
    ({"opening": 250.01}, "divider_open_mv", "pass"),
    ({"opening": 249.99}, "divider_open_mv", "miss"),
])
def test_clock_and_divider_limits(work, changes, name, expected):
    work.write("divider_ss.txt", divider_wave(VDD["ss"], **changes))
    result = work.judge()
    assert result.returncode == 0, result.stderr
    assert limit_row(result.stdout, f"ss_{name}")[1] == expected


@pytest.mark.parametrize("changes", [{"clock": (40.01, 400.0)}, {"output_crossings": 22}])
def test_one_corner_missing_answers_no(work, changes):
    work.write("divider_ss.txt", divider_wave(VDD["ss"], **changes))
    result = work.judge()
    assert result.returncode == 0, result.stderr
    assert "with the legal levels: no (tt yes, ss no)" in result.stdout


#=== Setup sweep ===============================================================

def test_stray_pass_below_the_boundary(work):
    work.write("setup_fall_tt.log", setup_lines(False, boundary=60, passing=(40,)))
    result = work.judge()
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "tt_setup_fall_ps") == 60
    assert re.search(r"^tt +falling +71 +60 +476\.50 +1$", result.stdout, re.M)


@pytest.mark.parametrize("boundary, message", [
    (20, "the first setup of the list, 20 ps, passes"),
    (91, "the last setup of the list, 90 ps, fails"),
])
def test_sweep_ends_fail(work, boundary, message):
    work.write("setup_rise_ss.log", setup_lines(True, boundary=boundary))
    result = work.judge()
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("setup_run 1 55 55 -476.5 490.0\n", "", "holds 70 setup runs, not 71"),
    ("setup_run 1 55 55 -476.5", "setup_run 1 55 55.2 -476.5", "measured as 55.2 ps"),
    ("setup_run 1 55 55 -476.5", "setup_run 0 55 55 -476.5", "where 1 55 belongs"),
    ("setup_run 1 55 55 -476.5", "setup_run 1 55 55 476.5", "while open on the old value"),
    ("setup_run 1 55 55 -476.5 490.0", "setup_run 1 55 55 -476.5 nan", "is no number"),
    ("setup_run 1 55 55 -476.5 490.0", "setup_run 1 55 55 -476.5", "unreadable line"),
])
def test_sweep_log_faults_fail(work, old, new, message):
    lines = setup_lines(True)
    assert lines.count(old) == 1
    work.write("setup_rise_tt.log", lines.replace(old, new))
    result = work.judge()
    assert result.returncode != 0
    assert message in result.stderr


#=== Missing or garbled input fails ============================================

@pytest.mark.parametrize("garbled", ["nan", "inf", "4.3e", "-", "1.2.3"])
def test_garbled_figure_fails(work, garbled):
    work.write("hold_tt.log", text(dict(hold_figures(), hold_one_vol_drop_mv=garbled)))
    result = work.judge()
    assert result.returncode != 0
    assert "figure hold_one_vol_drop_mv in hold_tt.log" in result.stderr


@pytest.mark.parametrize("log, missing", [("hold_ss.log", "hold_zero_q_ripple_mv"),
                                          ("clock_tt.log", "charge_gn_fall_d_low_fc")])
def test_missing_figure_fails(work, log, missing):
    figures = hold_figures() if log.startswith("hold") else clock_figures()
    del figures[missing]
    work.write(log, text(figures))
    result = work.judge()
    assert result.returncode != 0
    assert f"figure {missing} missing in {log}" in result.stderr


def test_repeated_figure_fails(work):
    work.write("clock_ss.log", text(clock_figures(), "charge_g_rise_d_high_fc = 5.0\n"))
    result = work.judge()
    assert result.returncode != 0
    assert "printed 2 times in clock_ss.log" in result.stderr


@pytest.mark.parametrize("figures, message", [
    ({"hold_ns": 90}, "the hold window is 90"),
    ({"hold_d_swing_mv": 0}, "D swings 0"),
])
def test_hold_bench_faults_fail(work, figures, message):
    work.write("hold_tt.log", text(dict(hold_figures(), **figures)))
    result = work.judge()
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_waveform_fails(work):
    lines = divider_wave(VDD["tt"]).splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    work.write("divider_tt.txt", "\n".join(lines) + "\n")
    result = work.judge()
    assert result.returncode != 0
    assert "divider_tt.txt line 501 has 4 values, not 5" in result.stderr


def test_short_waveform_fails(work):
    lines = divider_wave(VDD["tt"]).splitlines()
    work.write("divider_tt.txt", "\n".join(lines[:3000]) + "\n")
    result = work.judge()
    assert result.returncode != 0
    assert "ends at" in result.stderr


@pytest.mark.parametrize("name", ["hold_tt.log", "divider_ss.txt", "setup_fall_ss.log"])
def test_missing_log_fails(work, name):
    (work.logs / name).unlink()
    result = work.judge()
    assert result.returncode != 0
    assert "missing" in result.stderr and name in result.stderr


def test_no_clock_fingers_fails(work):
    cells = work.folder / "cells.spice"
    cells.write_text(cells.read_text().replace("G_N__label5xt0 ", "X__label5xt0 "))
    result = work.judge()
    assert result.returncode != 0
    assert "no MOS finger on G_N" in result.stderr


#=== The script on stand-in tools ==============================================
# A stand-in ngspice answers each deck by its banner with the stand-in logs.

FAKE_NGSPICE = """#!/bin/sh
data={data}
deck=$2
corner=$(sed -n 's/^\\.lib cornerMOSlv\\.lib mos_//p' "$deck")
for name in hold divider clock_cap setup; do
  grep -q "^\\* dlat_$name\\.sp " "$deck" && break
done
case $name in
  setup) name=setup_$(sed -n 's/^\\.param rise=//p' "$deck") ;;
  divider) cp "$data/divider_$corner.txt" divider.txt ;;
esac
cp "$deck" "$data/record/${{name}}_$corner.sp"
cat "$data/${{name}}_$corner.log"
[ ! -f "$data/ngspice_fails" ]
"""


class Tree:
    def __init__(self, folder, work):
        self.review = folder / "benches" / "review"
        self.review.mkdir(parents=True)
        for name in ("common.sh", "run_dlat_review.sh", "dlat_review.py") + DECKS:
            shutil.copy(REVIEW / name, self.review / name)
        self.extracted = folder / "build" / "extracted"
        self.extracted.mkdir(parents=True)
        cells = (CASES / "cells.spice").read_text()
        for cell in ("cml_bias_x1", "cml_buf_x1"):
            (self.extracted / f"{cell}.spice").write_text(
                f".subckt {cell} VBN VDD VSS\n.ends {cell}\n")
        (self.extracted / "cml_dlat_x1.spice").write_text(cells)
        python = folder / ".venv" / "main" / "bin"
        python.mkdir(parents=True)
        (python / "python").symlink_to(sys.executable)

        self.pdk = folder / "pdk"
        ngspice = self.pdk / "ihp-sg13g2" / "libs.tech" / "ngspice"
        shutil.copytree(KIT, ngspice / "models")
        (ngspice / ".spiceinit").write_text("* stand-in\n")

        self.data = folder / "data"
        (self.data / "record").mkdir(parents=True)
        for log in work.logs.iterdir():
            name = log.name.replace("clock_", "clock_cap_").replace("setup_rise", "setup_1")
            shutil.copy(log, self.data / name.replace("setup_fall", "setup_0"))
        self.bin = folder / "bin"
        self.bin.mkdir()
        (self.bin / "ngspice").write_text(FAKE_NGSPICE.format(data=self.data))
        (self.bin / "ngspice").chmod(0o755)

    def run(self):
        environment = dict(os.environ, PATH=f"{self.bin}:{os.environ['PATH']}",
                           PDK_ROOT=str(self.pdk), PDK="nokit")
        return subprocess.run(["sh", str(self.review / "run_dlat_review.sh")],
                              capture_output=True, text=True, env=environment)


@pytest.fixture
def tree(tmp_path, work):
    return Tree(tmp_path / "tree", work)


def test_script_on_stand_in_runs(tree):
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert "290 ngspice transient runs in 10 ngspice processes, 3 at a time" in result.stdout
    record = tree.data / "record"
    lines = (record / "setup_0_ss.sp").read_text().splitlines()
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                 ".lib cornerCAP.lib cap_wcs", ".temp 125", ".param vdd=1.08", ".param rise=0"):
        assert line in lines
    lines = (record / "hold_tt.sp").read_text().splitlines()
    for line in (".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".param vdd=1.2"):
        assert line in lines
    assert len(list(record.glob("*.sp"))) == 10


def test_script_missing_netlist_fails(tree):
    (tree.extracted / "cml_dlat_x1.spice").unlink()
    result = tree.run()
    assert result.returncode != 0
    assert "missing ../../build/extracted/cml_dlat_x1.spice" in result.stderr
    assert "signoff extract signoff/cml.toml cml_dlat_x1" in result.stderr


def test_script_garbled_log_fails(tree):
    log = tree.data / "hold_ss.log"
    log.write_text(log.read_text().replace("hold_one_least_mv = 431.0",
                                           "hold_one_least_mv = 431.0.0"))
    result = tree.run()
    assert result.returncode != 0
    assert "figure hold_one_least_mv in hold_ss.log" in result.stderr
    assert "figures incomplete" in result.stderr


def test_script_ngspice_error_fails(tree):
    log = tree.data / "clock_cap_tt.log"
    log.write_text(log.read_text() + "Error: measure g_rise failed\n")
    result = tree.run()
    assert result.returncode != 0
    assert "ngspice reported an error on clock_tt" in result.stderr


def test_script_ngspice_exit_fails(tree):
    (tree.data / "ngspice_fails").touch()
    result = tree.run()
    assert result.returncode != 0
    assert "ngspice failed on" in result.stderr
