#-------------------------------------------------------------------------------
# test_ff_review.py   ff review script on stand-in netlists and figures
#-------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "benches" / "review"
SCRIPT = "run_ff_review.sh"

#=== Stand-in extracted netlists ===============================================
# Extracted style: fingers as X lines, a net's other pieces as NET__*.

BIAS = """\
* cml_bias_x1, stand-in
.subckt cml_bias_x1 VBN VDD VSS
X0 VBN__label2xt0 VBN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X1 VDD VDD rep VSS rppd l=8.04u w=0.5u postsim=1
Rw0 VBN VBN__label2xt0 3.1
.ends cml_bias_x1
"""

BUF = """\
* cml_buf_x1, stand-in
.subckt cml_buf_x1 A A_N Z Z_N VBN VDD VSS
X0 tail__a_24_96t1 VBN__label6xt0 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.7u l=0.5u pre_layout=0
X1 VSS VBN__label6xt1 tail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.7u l=0.5u pre_layout=0
X2 Z_N__label5xt0 A__label2xt0 tail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1.4u l=0.13u pre_layout=0
X3 tail__a_24_96t1 A__label2xt0 Z_N VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1.4u l=0.13u pre_layout=0
X4 Z A_N__label3xt0 tail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.8u l=0.13u pre_layout=0
X5 VDD__label1xt0 Z VSS rppd l=8.04u w=0.5u postsim=1
X6 VDD__label1xt1 Z_N VSS rppd l=8.04u w=0.5u postsim=1
Rw0 tail tail__a_24_96t1 2.5
Cw0 Z Z_N 1.5e-17
.ends cml_buf_x1
"""

AND2 = """\
* cml_and2_x1, stand-in
.subckt cml_and2_x1 A A_N B B_N Z Z_N VBN VDD VSS
X0 tail VBN__label6xt0 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1.4u l=0.5u pre_layout=0
X1 mid B__label4xt0 tail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.15u l=0.13u pre_layout=0
X2 tail__a_1t0 B__label4xt0 mid__a_2t0 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.15u l=0.13u pre_layout=0
X3 Z B_N__label5xt0 tail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=4.3u l=0.13u pre_layout=0
X4 Z_N A__label2xt0 mid VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=4.3u l=0.13u pre_layout=0
X5 mid__a_2t0 A_N__label3xt0 Z VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=4.3u l=0.13u pre_layout=0
X6 VDD Z VSS rppd l=8.04u w=0.5u postsim=1
X7 VDD Z_N VSS rppd l=8.04u w=0.5u postsim=1
Rw0 mid mid__a_2t0 1.1
Rw1 tail tail__a_1t0 1.2
.ends cml_and2_x1
"""

NETLISTS = {"cml_bias_x1": BIAS, "cml_buf_x1": BUF, "cml_and2_x1": AND2}
FINGERS = {"buf": ["x0", "x1", "x2", "x3", "x4"], "and2": ["x0", "x1", "x2", "x3", "x4", "x5"]}

#=== Stand-in figures ==========================================================
# Drops below VDD in mV; vector n holds A = n mod 2 and B = n div 2.

def raw_figures(tail=100.0, replica=480.0, headroom=120.0):
    figures = {"replica_swing_mv": replica, "tail_ua": tail,
               "buf_z_drop_mv_v0": 500.0, "buf_z_n_drop_mv_v0": 15.0,
               "buf_z_drop_mv_v1": 15.0, "buf_z_n_drop_mv_v1": 500.0}
    for vector in range(4):
        high = vector == 3
        figures[f"and2_z_drop_mv_v{vector}"] = 18.0 if high else 520.0
        figures[f"and2_z_n_drop_mv_v{vector}"] = 520.0 if high else 18.0
    for tag, vectors in (("buf", 2), ("and2", 4)):
        for finger in FINGERS[tag]:
            for vector in range(vectors):
                figures[f"{tag}_{finger}_headroom_mv_v{vector}"] = headroom
    return figures


# levels.sp's figures of the same stand-in values
LEVELS = {"replica_swing_mv": 480.0, "tail_ua": 100.0,
          "cml_buf_x1_voh_drop_mv": 15.0, "cml_buf_x1_vol_drop_mv": 500.0,
          "cml_buf_x1_swing_mv": 485.0, "cml_and2_x1_voh_drop_mv": 18.0,
          "cml_and2_x1_vol_drop_mv": 520.0, "cml_and2_x1_swing_mv": 502.0,
          "cml_and2_x1_swing_greatest_mv": 502.0}


def text(figures, extra=""):
    return "".join(f"{name} = {value}\n" for name, value in figures.items()) + extra


FAKE_NGSPICE = """#!/bin/sh
data={data}
deck=$2
lib=$(sed -n 's/^\\.lib cornerMOSlv\\.lib //p' "$deck")
seed=$(sed -n 's/^\\.option seed=//p' "$deck")
cp "$deck" "$data/record/${{lib}}_$seed.sp"
pwd >> "$data/record/folders"
touch "$data/record/running.$$"
ls "$data/record" | grep -c '^running' >> "$data/record/concurrency"
sleep {pause}
rm "$data/record/running.$$"
case "$lib" in
  mos_ff_mismatch) file="$data/sample_$seed.txt"; [ -f "$file" ] || file="$data/sample.txt" ;;
  *) file="$data/${{lib#mos_}}.txt" ;;
esac
cat "$file"
[ ! -f "$data/stderr.txt" ] || cat "$data/stderr.txt" >&2
[ ! -f "$data/ngspice_fails" ]
"""

FAKE_SIGNOFF = """#!/bin/sh
data={data}
[ ! -f "$data/signoff_fails" ] || {{ echo "signoff broke"; exit 1; }}
while [ $# -gt 0 ]; do
  [ "$1" = --out ] && out=$2
  shift
done
for corner in tt ss; do
  mkdir -p "$out/spec/levels/$corner"
  cp "$data/levels_$corner.txt" "$out/spec/levels/$corner/run.log"
  cp "$data/signoff_cells.spice" "$out/spec/levels/$corner/cells.spice"
done
"""


class Tree:
    """A copy of the review scripts with stand-in netlists and tools."""

    def __init__(self, folder, pause=0):
        self.folder = folder
        self.review = folder / "benches" / "review"
        self.review.mkdir(parents=True)
        for name in ("common.sh", SCRIPT, "ff_levels.sp"):
            shutil.copy(REVIEW / name, self.review / name)
        self.extracted = folder / "build" / "extracted"
        self.extracted.mkdir(parents=True)
        for cell, netlist in NETLISTS.items():
            (self.extracted / f"{cell}.spice").write_text(netlist)

        self.data = folder / "data"
        (self.data / "record").mkdir(parents=True)
        self.bin = folder / "bin"
        self.bin.mkdir()
        for tool, body in (("ngspice", FAKE_NGSPICE), ("signoff", FAKE_SIGNOFF)):
            path = self.bin / tool
            path.write_text(body.format(data=self.data, pause=pause))
            path.chmod(0o755)

        self.signoff_cells("".join(NETLISTS.values()))
        self.figures("ff", raw_figures())
        self.figures("tt", raw_figures())
        self.figures("ss", raw_figures())
        self.figures("sample", raw_figures())
        self.levels("tt", LEVELS)
        self.levels("ss", LEVELS)

    def figures(self, name, figures, extra=""):
        (self.data / f"{name}.txt").write_text(text(figures, extra))

    def levels(self, corner, figures, extra=""):
        (self.data / f"levels_{corner}.txt").write_text(text(figures, extra))

    def signoff_cells(self, netlist):
        (self.data / "signoff_cells.spice").write_text(netlist)

    def run(self, samples=4, env=None):
        environment = dict(os.environ, PATH=f"{self.bin}:{os.environ['PATH']}")
        environment.pop("FF_REVIEW_SAMPLES", None)
        if samples is not None:
            environment["FF_REVIEW_SAMPLES"] = str(samples)
        environment.update(env or {})
        return subprocess.run(["sh", str(self.review / SCRIPT)], capture_output=True,
                              text=True, env=environment)


@pytest.fixture
def tree(tmp_path):
    return Tree(tmp_path)


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


def verdict(output, name):
    rows = [line.split() for line in output.splitlines() if line.split()[:1] == [name]]
    rows = [row for row in rows if row[1] != "="]
    assert len(rows) == 1, output
    return rows[0][-1]


def crosscheck_rows(output):
    rows = [line.split() for line in output.splitlines()]
    return [row for row in rows if len(row) == 7 and row[0] in ("tt", "ss")]


def headroom_rows(output):
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] in ("cml_buf_x1", "cml_and2_x1"):
            rows[tuple(words[:4])] = (float(words[4]), words[5])
    return rows


#=== A run on stand-in figures =================================================

def test_stand_in_run_prints_every_figure(tree):
    result = tree.run()
    assert result.returncode == 0, result.stderr
    out = result.stdout
    assert figure(out, "tail_ua") == 100.0
    assert figure(out, "replica_error_mv") == pytest.approx(480.0 - 528.0)
    assert figure(out, "cml_buf_x1_swing_mv") == 485.0
    assert figure(out, "cml_and2_x1_swing_greatest_mv") == 502.0
    assert figure(out, "cml_and2_x1_v3_upper_headroom_mv") == 120.0
    assert figure(out, "tail_ua_sigma") == 0.0
    assert len(headroom_rows(out)) == 2 * 2 + 4 * 3
    crosscheck = crosscheck_rows(out)
    assert len(crosscheck) == 18
    assert all(row[-2:] == ["same", "agree"] for row in crosscheck), out


def test_corners_seeds_and_workers(tmp_path):
    tree = Tree(tmp_path, pause=0.05)
    result = tree.run(samples=None)
    assert result.returncode == 0, result.stderr
    record = tree.data / "record"
    decks = {path.name for path in record.glob("*.sp")}
    assert decks == {"mos_ff_1.sp", "mos_tt_1.sp", "mos_ss_1.sp"} | {
        f"mos_ff_mismatch_{seed}.sp" for seed in range(1, 201)}
    lines = (record / "mos_ff_mismatch_17.sp").read_text().splitlines()
    for line in (".lib cornerRES.lib res_bcs_mismatch", ".lib cornerCAP.lib cap_bcs_mismatch",
                 ".temp -40", ".param vdd=1.32", ".option seed=17"):
        assert line in lines
    lines = (record / "mos_ss_1.sp").read_text().splitlines()
    for line in (".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs", ".temp 125",
                 ".param vdd=1.08"):
        assert line in lines
    assert "203 ngspice runs, 3 at a time" in result.stdout
    assert max(int(n) for n in (record / "concurrency").read_text().split()) <= 3
    assert len(set((record / "folders").read_text().split())) == 3


#=== Worst of several, in either order =========================================

@pytest.mark.parametrize("z, z_n, worst", [(30.0, 20.0, 30.0), (20.0, 30.0, 30.0)])
def test_buffer_voh_worst_of_either_net(tree, z, z_n, worst):
    figures = raw_figures()
    figures.update({"buf_z_drop_mv_v1": z, "buf_z_n_drop_mv_v0": z_n})
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "cml_buf_x1_voh_drop_mv") == worst
    assert figure(result.stdout, "cml_buf_x1_swing_mv") == 500.0 - worst


@pytest.mark.parametrize("lows", [(500.0, 510.0, 530.0), (530.0, 510.0, 500.0),
                                  (510.0, 500.0, 530.0)])
def test_and2_least_and_greatest_swing_over_vectors(tree, lows):
    figures = raw_figures()
    for vector, low in enumerate(lows):
        figures[f"and2_z_drop_mv_v{vector}"] = low
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "cml_and2_x1_vol_drop_mv") == 500.0
    assert figure(result.stdout, "cml_and2_x1_swing_mv") == 500.0 - 18.0
    assert figure(result.stdout, "cml_and2_x1_swing_greatest_mv") == 530.0 - 18.0


@pytest.mark.parametrize("highs", [(25.0, 18.0, 18.0), (18.0, 18.0, 25.0)])
def test_and2_voh_worst_over_vectors(tree, highs):
    figures = raw_figures()
    for vector, high in enumerate(highs):
        figures[f"and2_z_n_drop_mv_v{vector}"] = high
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "cml_and2_x1_voh_drop_mv") == 25.0
    assert figure(result.stdout, "cml_and2_x1_swing_mv") == 520.0 - 25.0
    assert figure(result.stdout, "cml_and2_x1_swing_greatest_mv") == 520.0 - 18.0


@pytest.mark.parametrize("fingers", [("x1", "x2"), ("x2", "x1")])
def test_headroom_least_of_the_on_fingers(tree, fingers):
    # B = 1 in vector 3: x1 and x2 are the lower pair's on side, x3 its off side
    figures = raw_figures()
    figures[f"and2_{fingers[0]}_headroom_mv_v3"] = -5.0
    figures[f"and2_{fingers[1]}_headroom_mv_v3"] = 40.0
    figures["and2_x3_headroom_mv_v3"] = -300.0
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    rows = headroom_rows(result.stdout)
    assert rows[("cml_and2_x1", "1", "1", "lower")] == (-5.0, "miss")
    assert rows[("cml_and2_x1", "1", "1", "upper")] == (120.0, "pass")


def test_headroom_takes_each_vectors_on_side(tree):
    figures = raw_figures()
    figures["buf_x2_headroom_mv_v1"] = 7.0          # A, on with A = 1
    figures["buf_x4_headroom_mv_v0"] = 9.0          # A_N, on with A = 0
    figures["buf_x4_headroom_mv_v1"] = -50.0        # A_N, off with A = 1
    figures["and2_x3_headroom_mv_v1"] = 11.0        # B_N, on with B = 0
    figures["and2_x4_headroom_mv_v0"] = -70.0       # A, off with A = 0
    figures["and2_x5_headroom_mv_v0"] = -80.0       # A_N, on but idle with B = 0
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    rows = headroom_rows(result.stdout)
    assert rows[("cml_buf_x1", "1", "-", "pair")] == (7.0, "pass")
    assert rows[("cml_buf_x1", "0", "-", "pair")] == (9.0, "pass")
    assert rows[("cml_and2_x1", "1", "0", "lower")] == (11.0, "pass")
    assert rows[("cml_and2_x1", "0", "0", "upper")] == (-80.0, "idle")


#=== Limits, just inside and just past =========================================

@pytest.mark.parametrize("name, changes, expected", [
    ("tail_ua", {"tail_ua": 87.0}, "pass"),
    ("tail_ua", {"tail_ua": 86.99}, "miss"),
    ("tail_ua", {"tail_ua": 146.0}, "pass"),
    ("tail_ua", {"tail_ua": 146.01}, "miss"),
    ("cml_buf_x1_voh_drop_mv", {"buf_z_drop_mv_v1": 40.0}, "pass"),
    ("cml_buf_x1_voh_drop_mv", {"buf_z_drop_mv_v1": 40.01}, "miss"),
    ("cml_buf_x1_vol_drop_mv", {"buf_z_n_drop_mv_v1": 350.0}, "pass"),
    ("cml_buf_x1_vol_drop_mv", {"buf_z_n_drop_mv_v1": 349.99}, "miss"),
    ("cml_buf_x1_swing_mv", {"buf_z_drop_mv_v0": 365.0}, "pass"),
    ("cml_buf_x1_swing_mv", {"buf_z_drop_mv_v0": 364.99}, "miss"),
    ("cml_buf_x1_swing_greatest_mv", {"buf_z_drop_mv_v0": 658.0}, "pass"),
    ("cml_buf_x1_swing_greatest_mv", {"buf_z_drop_mv_v0": 658.01}, "miss"),
    ("cml_and2_x1_voh_drop_mv", {"and2_z_n_drop_mv_v1": 40.0}, "pass"),
    ("cml_and2_x1_voh_drop_mv", {"and2_z_n_drop_mv_v1": 40.01}, "miss"),
    ("cml_and2_x1_vol_drop_mv", {"and2_z_drop_mv_v2": 350.0}, "pass"),
    ("cml_and2_x1_vol_drop_mv", {"and2_z_drop_mv_v2": 349.99}, "miss"),
    ("cml_and2_x1_swing_mv", {"and2_z_drop_mv_v2": 368.0}, "pass"),
    ("cml_and2_x1_swing_mv", {"and2_z_drop_mv_v2": 367.99}, "miss"),
    ("cml_and2_x1_swing_greatest_mv", {"and2_z_n_drop_mv_v3": 661.0}, "pass"),
    ("cml_and2_x1_swing_greatest_mv", {"and2_z_n_drop_mv_v3": 661.01}, "miss"),
])
def test_nominal_limits(tree, name, changes, expected):
    figures = raw_figures()
    figures.update(changes)
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert verdict(result.stdout, name) == expected


@pytest.mark.parametrize("value, expected", [(0.0, "pass"), (-0.01, "miss")])
def test_headroom_limit(tree, value, expected):
    figures = raw_figures()
    figures["buf_x0_headroom_mv_v1"] = value
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert headroom_rows(result.stdout)[("cml_buf_x1", "1", "-", "tail")] == (value, expected)


# Four samples of tail current m - d, m, m, m + d have a mean of m and a
# sample standard deviation of d sqrt(2/3); 3 sigma reaches 87 and 146 from
# m = 116.5 at d = 12.04.
@pytest.mark.parametrize("spread, low, high", [(12.0, "pass", "pass"),
                                               (12.1, "miss", "miss")])
def test_tail_current_three_sigma(tree, spread, low, high):
    for seed, tail in enumerate((116.5 - spread, 116.5, 116.5, 116.5 + spread), start=1):
        tree.figures(f"sample_{seed}", raw_figures(tail=tail))
    result = tree.run(samples=4)
    assert result.returncode == 0, result.stderr
    sigma = spread * (2 / 3) ** 0.5
    assert figure(result.stdout, "tail_ua_mean") == pytest.approx(116.5, abs=0.005)
    assert figure(result.stdout, "tail_ua_sigma") == pytest.approx(sigma, abs=0.005)
    assert figure(result.stdout, "tail_ua_plus_3sigma") == pytest.approx(116.5 + 3 * sigma,
                                                                         abs=0.005)
    assert verdict(result.stdout, "tail_ua_minus_3sigma") == low
    assert verdict(result.stdout, "tail_ua_plus_3sigma") == high


@pytest.mark.parametrize("name, changes, expected", [
    ("cml_buf_x1_voh_drop_mv_plus_3sigma", {"buf_z_n_drop_mv_v0": 39.99}, "pass"),
    ("cml_buf_x1_voh_drop_mv_plus_3sigma", {"buf_z_n_drop_mv_v0": 40.01}, "miss"),
    ("cml_and2_x1_swing_mv_minus_3sigma", {"and2_z_drop_mv_v0": 368.01}, "pass"),
    ("cml_and2_x1_swing_mv_minus_3sigma", {"and2_z_drop_mv_v0": 367.99}, "miss"),
    ("cml_and2_x1_swing_greatest_mv_plus_3sigma", {"and2_z_drop_mv_v1": 660.99}, "pass"),
    ("cml_and2_x1_swing_greatest_mv_plus_3sigma", {"and2_z_drop_mv_v1": 661.01}, "miss"),
])
def test_mismatch_limits(tree, name, changes, expected):
    figures = raw_figures()
    figures.update(changes)
    tree.figures("sample", figures)
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert verdict(result.stdout, name) == expected


#=== Missing or garbled input fails ============================================

@pytest.mark.parametrize("garbled", ["nan", "-nan", "inf", "1.2.3", "-", "e5", "2.9e"])
def test_garbled_figure_fails(tree, garbled):
    tree.figures("sample_3", dict(raw_figures(), and2_z_drop_mv_v2=garbled))
    result = tree.run()
    assert result.returncode != 0
    assert "figure and2_z_drop_mv_v2 is no number in sample_3.log" in result.stderr


@pytest.mark.parametrize("missing", ["tail_ua", "buf_z_n_drop_mv_v1", "and2_x5_headroom_mv_v2"])
def test_missing_figure_fails(tree, missing):
    figures = raw_figures()
    del figures[missing]
    tree.figures("ff", figures)
    result = tree.run()
    assert result.returncode != 0
    assert f"figure {missing} missing in ff.log" in result.stderr


def test_repeated_figure_fails(tree):
    tree.figures("tt", raw_figures(), extra="tail_ua = 101.0\n")
    result = tree.run()
    assert result.returncode != 0
    assert "figure tail_ua printed 2 times in tt.log" in result.stderr


def test_ngspice_error_fails(tree):
    tree.figures("sample", raw_figures(), extra="Error: no such vector xbuf\n")
    result = tree.run()
    assert result.returncode != 0
    assert "ngspice reported an error" in result.stderr


def test_ngspice_error_on_standard_error_fails(tree):
    (tree.data / "stderr.txt").write_text("Error: singular matrix\n")
    result = tree.run()
    assert result.returncode != 0
    assert "ngspice reported an error" in result.stderr


def test_note_on_standard_error_passes(tree):
    (tree.data / "stderr.txt").write_text("Note: Starting dynamic gmin stepping\n")
    result = tree.run()
    assert result.returncode == 0, result.stderr


def test_ngspice_exit_fails(tree):
    (tree.data / "ngspice_fails").touch()
    result = tree.run()
    assert result.returncode != 0
    assert "ngspice failed on" in result.stderr


def test_missing_netlist_fails(tree):
    (tree.extracted / "cml_and2_x1.spice").unlink()
    result = tree.run()
    assert result.returncode != 0
    assert "signoff extract signoff/cml.toml cml_and2_x1" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("X4 Z_N A__label2xt0", "X4 Z_N C__label2xt0", "unexpected device in cml_and2_x1"),
    ("X4 Z_N A__label2xt0 mid VSS sg13_lv_nmos", "X4 Z_N A__label2xt0 mid VSS sg13_lv_pmos",
     "unexpected device in cml_and2_x1"),
    ("X3 Z B_N__label5xt0", "X3 Z B__label5xt0", "no finger of and2 with gate B_N"),
    ("X3 Z B_N__label5xt0", "X3 mid B_N__label5xt0", "B_N finger of cml_and2_x1 not on Z"),
    ("X0 tail VBN__label6xt0 VSS VSS sg13_lv_nmos ad=0.1p",
     "X0 tail VBN__label6xt0 VSS VSS sg13_lv_nmos\n+ ad=0.1p", "continuation line"),
])
def test_unreadable_netlist_fails(tree, old, new, message):
    path = tree.extracted / "cml_and2_x1.spice"
    assert path.read_text().count(old) == 1
    path.write_text(path.read_text().replace(old, new))
    result = tree.run()
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("samples", ["1", "0", "x", ""])
def test_sample_count_must_be_two_or_more(tree, samples):
    result = tree.run(env={"FF_REVIEW_SAMPLES": samples})
    assert result.returncode != 0
    assert "FF_REVIEW_SAMPLES" in result.stderr


#=== Cross-check against levels.sp =============================================

def test_signoff_failure_fails(tree):
    (tree.data / "signoff_fails").touch()
    result = tree.run()
    assert result.returncode != 0
    assert "signoff sim failed" in result.stderr


def test_signoff_figure_missing_fails(tree):
    tree.levels("ss", {name: value for name, value in LEVELS.items()
                       if name != "cml_and2_x1_swing_greatest_mv"})
    result = tree.run()
    assert result.returncode != 0
    assert "figure cml_and2_x1_swing_greatest_mv missing in run.log" in result.stderr


@pytest.mark.parametrize("offset, passes", [(1.0, True), (-1.0, True), (1.01, False),
                                            (-1.01, False)])
def test_crosscheck_within_one(tree, offset, passes):
    tree.levels("tt", dict(LEVELS, cml_buf_x1_vol_drop_mv=500.0 + offset))
    result = tree.run()
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "cross-check differs" in result.stderr


def test_other_netlist_noted_when_figures_agree(tree):
    tree.signoff_cells(BIAS + BUF + AND2.replace("w=4.3u l=0.13u", "w=6.45u l=0.13u"))
    result = tree.run()
    assert result.returncode == 0, result.stderr
    assert "differs from signoff's extraction of the layout for: cml_and2_x1" in result.stdout
    rows = [row for row in crosscheck_rows(result.stdout) if row[0] == "tt"]
    assert {row[1] for row in rows if row[-2] == "other"} == {
        "cml_and2_x1_voh_drop_mv", "cml_and2_x1_vol_drop_mv", "cml_and2_x1_swing_mv",
        "cml_and2_x1_swing_greatest_mv"}


def test_other_netlist_and_difference_fails(tree):
    tree.signoff_cells(BIAS + BUF + AND2.replace("w=4.3u l=0.13u", "w=6.45u l=0.13u"))
    tree.levels("ss", dict(LEVELS, cml_and2_x1_vol_drop_mv=530.0))
    result = tree.run()
    assert result.returncode != 0
    assert "signoff extract signoff/cml.toml cml_and2_x1" in result.stderr


#=== The deck on the kit's models ==============================================
# Three samples keep it short; every figure must come out of real ngspice runs
# on the extracted netlists, and tt and ss must agree with levels.sp.

@pytest.fixture(scope="module")
def real_run():
    for cell in NETLISTS:
        if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file():
            pytest.fail(f"build/extracted/{cell}.spice is missing (make extract)")
    env = dict(os.environ, FF_REVIEW_SAMPLES="3")
    return subprocess.run(["sh", str(REVIEW / SCRIPT)], capture_output=True, text=True, env=env)


def test_real_run(real_run):
    assert real_run.returncode == 0, real_run.stderr
    out = real_run.stdout
    assert "6 ngspice runs, 3 at a time" in out
    for name in ("tail_ua", "cml_buf_x1_swing_mv", "cml_and2_x1_swing_greatest_mv",
                 "cml_and2_x1_v2_lower_headroom_mv", "cml_buf_x1_swing_mv_sigma"):
        figure(out, name)
    assert len(headroom_rows(out)) == 2 * 2 + 4 * 3
    crosscheck = crosscheck_rows(out)
    assert len(crosscheck) == 18
    assert all(row[-1] == "agree" for row in crosscheck), out


def test_real_run_levels_are_ordered(real_run):
    out = real_run.stdout
    for cell in ("cml_buf_x1", "cml_and2_x1"):
        voh = figure(out, f"{cell}_voh_drop_mv")
        vol = figure(out, f"{cell}_vol_drop_mv")
        assert 0 <= voh < vol
        # each net's own swing is at least the least V_OL less the worst V_OH
        assert figure(out, f"{cell}_swing_mv") >= vol - voh - 0.02
        assert figure(out, f"{cell}_swing_mv") <= figure(out, f"{cell}_swing_greatest_mv")
