#-------------------------------------------------------------------------------
# test_schematic.py   cell netlists against their device tables
#-------------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from ignis_cml.netlist import SpiceError, parse_value, read

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VIEWS = ROOT / "views" / "spice"

#=== Device tables =============================================================

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

CELLS = {
    "cml_buf_x1": (
        ["A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS"],
        {   # name     model    terminals                          w        l        ng
            "xMT":  (NMOS,    ["TAIL", "VBN", "VSS", "VSS"],     2.8e-6,  0.5e-6,  4),
            "xMA":  (NMOS,    ["Z_N", "A", "TAIL", "VSS"],       2.8e-6,  0.13e-6, 4),
            "xMAN": (NMOS,    ["Z", "A_N", "TAIL", "VSS"],       2.8e-6,  0.13e-6, 4),
            "xRZN": ("rppd",  ["VDD", "Z_N", "VSS"],             0.5e-6,  8.04e-6, None),
            "xRZ":  ("rppd",  ["VDD", "Z", "VSS"],               0.5e-6,  8.04e-6, None),
            "xTAP": ("ptap1", ["VSS", "VSS"],                    None,    None,    None),
        }),
    "cml_and2_x1": (
        ["A", "A_N", "B", "B_N", "Z", "Z_N", "VBN", "VDD", "VSS"],
        {
            "xMT":  (NMOS,    ["TAIL", "VBN", "VSS", "VSS"],     2.8e-6,  0.5e-6,  4),
            "xMB":  (NMOS,    ["MID", "B", "TAIL", "VSS"],       8.6e-6,  0.13e-6, 4),
            "xMBN": (NMOS,    ["Z", "B_N", "TAIL", "VSS"],       8.6e-6,  0.13e-6, 4),
            "xMA":  (NMOS,    ["Z_N", "A", "MID", "VSS"],        6.45e-6, 0.13e-6, 3),
            "xMAN": (NMOS,    ["Z", "A_N", "MID", "VSS"],        6.45e-6, 0.13e-6, 3),
            "xRZA": ("rppd",  ["VDD", "FZ", "VSS"],              0.5e-6,  3.88e-6, None),
            "xRZB": ("rppd",  ["FZ", "Z", "VSS"],                0.5e-6,  3.88e-6, None),
            "xRZNA": ("rppd", ["VDD", "FZN", "VSS"],             0.5e-6,  3.88e-6, None),
            "xRZNB": ("rppd", ["FZN", "Z_N", "VSS"],             0.5e-6,  3.88e-6, None),
            "xTAP": ("ptap1", ["VSS", "VSS"],                    None,    None,    None),
        }),
    "cml_bias_x1": (
        ["VBN", "VDD", "VSS"],
        {
            "xRREP": ("rppd",  ["VDD", "REP", "VSS"],            0.5e-6,  8.04e-6, None),
            "xMRP":  (NMOS,    ["REP", "VDD", "RT", "VSS"],      2.8e-6,  0.13e-6, 4),
            "xMRT":  (NMOS,    ["RT", "VBN", "VSS", "VSS"],      2.8e-6,  0.5e-6,  4),
            "xRTOP": ("rppd",  ["VDD", "REF", "VSS"],            0.5e-6,  10.0e-6, None),
            "xRBOT_A": ("rppd", ["REF", "RBY", "VSS"],           0.5e-6,  10.0e-6, None),
            "xRBOT_B": ("rppd", ["RBY", "VSS", "VSS"],           0.5e-6,  4.86e-6, None),
            "xRNB":  ("rppd",  ["VDD", "NB", "VSS"],             0.5e-6,  20.90e-6, None),
            "xMNB":  (NMOS,    ["NB", "NB", "VSS", "VSS"],       2.8e-6,  1.0e-6,  4),
            "xMNT":  (NMOS,    ["TL", "NB", "VSS", "VSS"],       0.7e-6,  4.0e-6,  1),
            "xM1":   (NMOS,    ["D1", "REP", "TL", "VSS"],       4.2e-6,  2.0e-6,  2),
            "xM2":   (NMOS,    ["VBN", "REF", "TL", "VSS"],      4.2e-6,  2.0e-6,  2),
            "xM3":   (PMOS,    ["D1", "D1", "VDD", "VDD"],       4.0e-6,  1.0e-6,  4),
            "xM4":   (PMOS,    ["VBN", "D1", "VDD", "VDD"],      4.0e-6,  1.0e-6,  4),
            "xMC":   (NMOS,    ["VSS", "VBN", "VSS", "VSS"],     2.8e-6,  5.0e-6,  4),
            "xPTAP": ("ptap1", ["VSS", "VSS"],                   None,    None,    None),
            "xNTAP": ("ntap1", ["VDD", "VDD"],                   None,    None,    None),
        }),
}

DEVICES = [(cell, name) for cell, (_, table) in CELLS.items() for name in sorted(table)]


def netlist(cell):
    return read(VIEWS / f"{cell}.spice")[cell]


#=== Kit interface =============================================================


def kit_subckt(model: str):
    """Ports and parameter names of a subcircuit in the kit's ngspice models."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), f"no ngspice models in {models}"

    header = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.IGNORECASE)
    for library in sorted(models.glob("*.lib")):
        lines = library.read_text(errors="replace").splitlines()
        for index, line in enumerate(lines):
            if not header.match(line + " "):
                continue
            ports = line.split()[2:]
            names = set()
            for follow in lines[index + 1:]:
                stripped = follow.strip()
                if stripped.startswith("+"):
                    body = stripped[1:]
                elif stripped.lower().startswith(".param"):
                    body = stripped[len(".param"):]
                else:
                    break
                names.update(key.lower() for key in re.findall(r"(\w+)\s*=", body.split(";")[0]))
            return ports, names
    raise AssertionError(f"subcircuit {model} not found in {models}")


#=== Netlist against the table =================================================


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_banner_line(cell):
    first = (VIEWS / f"{cell}.spice").read_text().splitlines()[0]
    assert f"generated by cells/{cell}/schematic.py" in first
    assert "do not edit" in first


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_ports(cell):
    assert netlist(cell).ports == CELLS[cell][0]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_device_set(cell):
    assert sorted(netlist(cell).instances) == sorted(CELLS[cell][1])


@pytest.mark.parametrize("cell, name", DEVICES)
def test_device(cell, name):
    model, terminals, width, length, fingers = CELLS[cell][1][name]
    device = netlist(cell).instances[name]

    assert device.model == model
    assert device.nodes == terminals

    for key, value in (("w", width), ("l", length), ("ng", fingers)):
        if value is None:
            continue
        assert key in device.params, f"{name} has no {key}"
        assert math.isclose(device.params[key], value, rel_tol=1e-9), (
            f"{name}: {key}={device.params[key]!r}, expected {value!r}"
        )


@pytest.mark.parametrize("cell, name", DEVICES)
def test_kit_interface(cell, name):
    device = netlist(cell).instances[name]
    ports, names = kit_subckt(device.model)

    assert len(device.nodes) == len(ports)
    assert set(device.params) <= names, f"{name}: unknown {set(device.params) - names}"


#=== Reader ====================================================================


@pytest.mark.parametrize(
    "text, value",
    [("1.4u", 1.4e-6), ("'5.63u'", 5.63e-6), ("2", 2.0), ("1e-6", 1e-6), ("3meg", 3e6)],
)
def test_values(text, value):
    assert math.isclose(parse_value(text), value, rel_tol=1e-12)


@pytest.mark.parametrize("case", sorted(CASES.glob("garbled_*.spice")), ids=lambda path: path.stem)
def test_garbled(case):
    with pytest.raises(SpiceError):
        read(case)


def test_garbled_cases_present():
    assert len(list(CASES.glob("garbled_*.spice"))) == 3


def test_missing(tmp_path):
    with pytest.raises(SpiceError):
        read(tmp_path / "absent.spice")


def test_empty(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(SpiceError):
        read(empty)
