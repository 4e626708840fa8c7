#-------------------------------------------------------------------------------
# test_kpex.py        klayout-pex netlist converter
#-------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from ignis_cml import kpex

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kpex"
PORTS = ["A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS"]
CELL  = "cml_buf_x1"


def run(source, target):
    return kpex.main([str(source), str(target), "--cell", CELL, "--ports", *PORTS])


def elements(text):
    return [line.split() for line in text.splitlines()
            if line and not line.startswith(("*", ".subckt", ".ends"))]


#=== Conversion ================================================================


@pytest.fixture
def converted(tmp_path):
    target = tmp_path / "out" / f"{CELL}.spice"
    assert run(CASES / "extracted.spice", target) == 0
    return target.read_text()


def test_subckt_and_ports(converted):
    lines = converted.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f".subckt {CELL} A A_N Z Z_N VBN VDD VSS"
    assert lines[-1] == f".ends {CELL}"
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1


def test_names_fit_ngspice(converted):
    assert "$" not in converted
    assert "\\" not in converted


def test_every_element_kept(converted):
    source = kpex.parse((CASES / "extracted.spice").read_text())[CELL]
    names = [fields[0] for fields in elements(converted)]
    assert len(names) == len(source.elements) == 24
    assert len(set(names)) == len(names)


def test_transistor_line(converted):
    rows = {fields[0]: fields for fields in elements(converted)}
    assert rows["X_2"] == ["X_2", "Z_N.P0.nSD", "A.P0.GatPoly", "_2", "VSS", "sg13_lv_nmos",
                           "w=7e-07", "l=1.3e-07", "as=1.33e-13", "ad=1.33e-13",
                           "ps=1.08e-06", "pd=1.08e-06", "pre_layout=0"]


def test_resistor_device_line(converted):
    rows = {fields[0]: fields for fields in elements(converted)}
    assert rows["X_5"] == ["X_5", "Z.P0.GatPoly", "VDD.P1.GatPoly", "VSS", "rppd",
                           "w=5e-07", "l=5.63e-06", "ps=0", "b=0", "m=1", "postsim=1"]


def test_parasitics(converted):
    rows = {fields[0]: fields for fields in elements(converted)}
    assert rows["Rext_7"] == ["Rext_7", "Z", "Z._0.Metal1", "0.431538461538"]
    assert rows["Cext_2"] == ["Cext_2", "_2", "Z._0.Metal1", "0.218544f"]


def test_tail_net_joined(converted):
    tail = [fields[0] for fields in elements(converted) if "_2" in fields[1:5]]
    assert tail == ["X_1", "X_2", "X_3", "Cext_1", "Cext_2"]


def test_output_converts_to_itself(converted, tmp_path):
    source = tmp_path / "again.spice"
    source.write_text(converted)
    target = tmp_path / "twice.spice"
    assert run(source, target) == 0
    assert target.read_text() == converted


def test_command_line(tmp_path):
    target = tmp_path / f"{CELL}.spice"
    result = subprocess.run([sys.executable, "-m", "ignis_cml.kpex", str(CASES / "extracted.spice"),
                             str(target), "--cell", CELL, "--ports", *PORTS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.is_file()


#=== Failures ==================================================================


@pytest.mark.parametrize("source, message", [
    ("absent.spice", "no such file"),
    ("no_subckt.spice", f"no subcircuit {CELL}"),
    ("missing_port.spice", "lacks the port(s) Z_N"),
    ("garbled.spice", "line 29: Cext_3 needs two nodes and a value"),
])
def test_case_fails(tmp_path, capsys, source, message):
    target = tmp_path / f"{CELL}.spice"
    assert run(CASES / source, target) == 1
    assert message in capsys.readouterr().err
    assert not target.exists()
    assert not list(tmp_path.iterdir())


def test_case_files_present():
    names = {path.name for path in CASES.glob("*.spice")}
    assert names == {"extracted.spice", "no_subckt.spice", "missing_port.spice", "garbled.spice"}


def test_command_line_fails(tmp_path):
    target = tmp_path / f"{CELL}.spice"
    result = subprocess.run([sys.executable, "-m", "ignis_cml.kpex", str(CASES / "garbled.spice"),
                             str(target), "--cell", CELL, "--ports", *PORTS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled.spice" in result.stderr
    assert not target.exists()


HEADER = ".SUBCKT cml_buf_x1 VBN VDD Z_N Z A A_N VSS\n"
TAIL   = ".ENDS cml_buf_x1\n"


@pytest.mark.parametrize("body, message", [
    ("Cext_1 A VSS 0.1x\n", "is no number"),
    ("Cext_1 A VSS 0.1f 2\n", "needs two nodes and a value"),
    ("Cext_1 A V=SS 0.1f\n", "cannot parse node 'V=SS'"),
    ("X$1 A B C VSS sg13_lv_nmos w=7e-07 l=abc\n", "parameter l 'abc' is no number"),
    ("X$1 A B C VSS sg13_lv_nmos w=7e-07 w=7e-07\n", "gives w twice"),
    ("X$1 A B C VSS sg13_lv_nmos w=7e-07 VDD\n", "node after its parameters"),
    ("X$1 A B VSS sg13_lv_nmos w=7e-07\n", "has 3 nodes, sg13_lv_nmos takes 4"),
    ("X$1 A B C VSS sg13_xx_nmos w=7e-07\n", "unknown device"),
    ("M1 A B C VSS nmos\n", "cannot parse"),
    ("Cext_1 A(1) VSS 0.1f\n", "cannot parse node"),
])
def test_garbled_line(tmp_path, body, message):
    with pytest.raises(kpex.KpexError, match="line 2") as caught:
        kpex.convert(HEADER + body + TAIL, CELL, PORTS)
    assert message in str(caught.value)


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n" + HEADER + TAIL, "continuation without a statement"),
    ("Cext_1 A VSS 0.1f\n" + HEADER + TAIL, "outside a subcircuit"),
    (HEADER + "Cext_1 A VSS 0.1f\n", "has no .ENDS"),
    (HEADER + HEADER + TAIL, ".SUBCKT inside"),
    (HEADER + TAIL + HEADER + TAIL, "defined twice"),
])
def test_garbled_structure(text, message):
    with pytest.raises(kpex.KpexError, match=message):
        kpex.convert(text, CELL, PORTS)


def test_unexpected_port():
    with pytest.raises(kpex.KpexError, match="unexpected port.* SUB"):
        kpex.convert(HEADER.replace("VSS", "VSS SUB") + TAIL, CELL, PORTS)


def test_port_listed_twice():
    with pytest.raises(kpex.KpexError, match="lists a port twice"):
        kpex.convert(HEADER.replace("VSS", "VSS VSS") + TAIL, CELL, PORTS)


def test_renamed_names_collide():
    body = "Cext_1 A.$0.Metal1 VSS 0.1f\nCext_2 A._0.Metal1 VSS 0.1f\n"
    with pytest.raises(kpex.KpexError, match="both become 'A._0.Metal1'"):
        kpex.convert(HEADER + body + TAIL, CELL, PORTS)
