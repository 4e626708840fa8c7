#-------------------------------------------------------------------------------
# test_levels_bench.py  worst output levels of the levels bench
#-------------------------------------------------------------------------------

import math

import pytest

from ignis_cml import netlist

from bench import ROOT, BenchError, deck_body, rppd_ohm, run

DECK = ROOT / "benches" / "levels.sp"
CASES = ROOT / "tests" / "cases" / "bias"
VIEWS = ROOT / "views" / "spice"

# The better net follows its input with gain 1.2 and sits 10 mV down, the
# worse with gain 1.1 and 20 mV down. Inputs are 40 mV and 350 mV below VDD:
#   better: high 58 mV, low 430 mV, swing 372 mV
#   worse:  high 64 mV, low 405 mV, swing 341 mV
WORST = {"cml_buf_x1_voh_drop_mv": 64.0,
         "cml_buf_x1_vol_drop_mv": 405.0,
         "cml_buf_x1_swing_mv": 341.0}


# The and2 stand-ins lean on the lower input, so the three low states of Z
# and the three high states of Z_N differ, and the worst one is vector 1 in
# one case and vector 2 in the other. Below VDD, in mV:
#   levels_z_first:  Z lows 430, 417.6, 442.4, high 58; Z_N highs 64, 73.3,
#                    54.7, low 405; the worst net is Z_N
#   levels_zn_first: Z lows 405, 395.7, 414.3, high 64; Z_N highs 58, 64.2,
#                    51.8, low 430; the worst net is Z
# The greatest swing is 442.4 - 58 mV on Z in the first case and 430 - 51.8 mV
# on Z_N in the second.
AND2_WORST = {
    "levels_z_first":  {"cml_and2_x1_voh_drop_mv": 73.3, "cml_and2_x1_vol_drop_mv": 405.0,
                        "cml_and2_x1_swing_mv": 331.7, "cml_and2_x1_swing_greatest_mv": 384.4},
    "levels_zn_first": {"cml_and2_x1_voh_drop_mv": 64.2, "cml_and2_x1_vol_drop_mv": 395.7,
                        "cml_and2_x1_swing_mv": 331.7, "cml_and2_x1_swing_greatest_mv": 378.2},
}


@pytest.mark.parametrize("case", ["levels_z_first", "levels_zn_first"])
def test_worst_net_in_either_order(tmp_path, case):
    found = run(deck_body(DECK), [CASES / f"{case}.spice"], "tt", tmp_path)
    for name, value in WORST.items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    for name, value in AND2_WORST[case].items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    assert found["tail_ua"] == pytest.approx(1.2 / 10e3 * 1e6, rel=1e-6)
    # the stand-in tail is 10 kOhm from VDD to the cell's own VSS
    assert found["tail_raised_ua"] == pytest.approx((1.2 - 0.0035) / 10e3 * 1e6, rel=1e-6)
    assert found["tail_lowered_ua"] == pytest.approx((1.2 + 0.0035) / 10e3 * 1e6, rel=1e-6)
    assert found["replica_swing_mv"] == pytest.approx(0.40 * 1.2 * 1000, rel=1e-6)


def test_missing_buffer_fails(tmp_path):
    text = (CASES / "levels_z_first.spice").read_text()
    bias_only = text[:text.index(".subckt cml_buf_x1")]
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [bias_only], "tt", tmp_path)


def test_missing_and2_fails(tmp_path):
    text = (CASES / "levels_z_first.spice").read_text()
    without = text[:text.index("* Z follows A & B")]
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [without], "tt", tmp_path)


def test_missing_replica_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        run(deck_body(DECK), [CASES / "no_replica.spice"], "tt", tmp_path)


#=== Schematic levels against tail times load ==================================

DROPS_TOLERANCE = 0.03
ON_SHARE        = 0.8

SUPPLIES = {"cml_buf_x1":  ["vone", "vzero"],
            "cml_and2_x1": ["vand0", "vand1", "vand2", "vand3"]}


def rppd_bodies(path, cell):
    """Terminals and width and length in um of every rppd of a subcircuit."""
    subckts = netlist.read(path)
    assert cell in subckts, f"no subcircuit {cell} in {path}"
    bodies = []
    for name, instance in subckts[cell].instances.items():
        if instance.model != "rppd":
            continue
        assert instance.params.get("m", 1) == 1, f"{name} of {cell}: m={instance.params['m']}"
        bodies.append((*instance.nodes[:2], round(instance.params["w"] * 1e6, 6),
                       round(instance.params["l"] * 1e6, 6)))
    return bodies


def load_bodies(path, cell, output):
    """Width and length of the rppd bodies in series from an output to VDD."""
    bodies = rppd_bodies(path, cell)
    chain, node = [], output
    while node != "VDD":
        touching = [body for body in bodies if node in body[:2]]
        assert len(touching) == 1, f"no single rppd on {node} of {cell}"
        body = touching[0]
        bodies.remove(body)
        chain.append(body[2:])
        node = body[1] if body[0] == node else body[0]
    assert chain, f"no load on {output} of {cell}"
    return chain


@pytest.fixture(scope="module")
def load_ohm(tmp_path_factory):
    """One output load of each cell at a corner, from its schematic view."""
    known = {}

    def ohm(cell, corner):
        if (cell, corner) not in known:
            view = VIEWS / f"{cell}.spice"
            chain = load_bodies(view, cell, "Z")
            assert sorted(chain) == sorted(load_bodies(view, cell, "Z_N")), cell
            known[cell, corner] = sum(rppd_ohm(tmp_path_factory.mktemp(corner), corner, *area)
                                      for area in chain)
        return known[cell, corner]
    return ohm


def schematic_levels(folder, corner, views=()):
    """The levels bench on the schematic views with every supply current read."""
    readout = "\n".join(f"let supply_{source}_ua = -i({source})*1e6\n"
                        f'echo "supply_{source}_ua = $&supply_{source}_ua"'
                        for sources in SUPPLIES.values() for source in sources)
    body = deck_body(DECK)
    assert body.count(".endc") == 1
    cells = {cell: VIEWS / f"{cell}.spice" for cell in ("cml_bias_x1", "cml_buf_x1", "cml_and2_x1")}
    cells.update(views)
    return run(body.replace(".endc", readout + "\n.endc"), list(cells.values()), corner, folder)


# The tail flows through the two loads only, so in every state the drops of
# the two nets add up to the supply current times one load. The worst V_OH
# and the worst V_OL may come from two states, and their sum then lies
# between the least and the greatest of these products. The on side carries
# at least ON_SHARE of the tail, and no net swings more than the whole of it.
def judge_cell(found, cell, load_ohm, greatest=False):
    """Failures of a cell's worst levels against its supply current times one load."""
    names = [f"{cell}_voh_drop_mv", f"{cell}_vol_drop_mv", f"{cell}_swing_mv"]
    names += [f"{cell}_swing_greatest_mv"] if greatest else []
    names += [f"supply_{source}_ua" for source in SUPPLIES[cell]]
    bad = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if bad:
        return [f"figure {name} missing or not finite" for name in bad]

    voh, vol, swing = (found[name] for name in names[:3])
    full = [found[f"supply_{source}_ua"] * load_ohm / 1000 for source in SUPPLIES[cell]]
    least, most = min(full), max(full)
    failures = []
    if not (1 - DROPS_TOLERANCE) * least <= voh + vol <= (1 + DROPS_TOLERANCE) * most:
        failures.append(f"V_OH + V_OL of {voh + vol:.1f} mV against supply x load "
                        f"of {least:.1f} to {most:.1f} mV")
    if not vol >= ON_SHARE * least:
        failures.append(f"V_OL of {vol:.1f} mV below {ON_SHARE:.0%} of {least:.1f} mV")
    if not swing >= (2 * ON_SHARE - 1) * least:
        failures.append(f"swing of {swing:.1f} mV below {(2 * ON_SHARE - 1) * least:.1f} mV")
    if not voh >= 0:
        failures.append(f"V_OH of {voh:.1f} mV above VDD")
    if greatest and not swing <= found[names[3]] <= (1 + DROPS_TOLERANCE) * most:
        failures.append(f"greatest swing of {found[names[3]]:.1f} mV outside "
                        f"{swing:.1f} to {(1 + DROPS_TOLERANCE) * most:.1f} mV")
    return failures


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_levels_agree(tmp_path, load_ohm, corner):
    found = schematic_levels(tmp_path, corner)
    assert judge_cell(found, "cml_buf_x1", load_ohm("cml_buf_x1", corner)) == []
    assert judge_cell(found, "cml_and2_x1", load_ohm("cml_and2_x1", corner), greatest=True) == []


#=== Planted loads =============================================================
# The copy of a view carries the fault, and the load to judge by stays the
# product view's.

def planted_view(tmp_path, cell, old, new, count):
    text = (VIEWS / f"{cell}.spice").read_text()
    assert text.count(old) == count, f"{old} in {cell}"
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    return {cell: path}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_short_buffer_loads_fail(tmp_path, load_ohm, corner):
    views = planted_view(tmp_path, "cml_buf_x1", "l='8.04u'", "l='1.0u'", 2)
    found = schematic_levels(tmp_path / "run", corner, views)
    failures = judge_cell(found, "cml_buf_x1", load_ohm("cml_buf_x1", corner))
    assert any(failure.startswith("V_OH + V_OL") for failure in failures), failures
    assert any(failure.startswith("swing of") for failure in failures), failures


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_short_and2_halves_fail(tmp_path, load_ohm, corner):
    views = planted_view(tmp_path, "cml_and2_x1", "l='3.88u'", "l='0.5u'", 4)
    found = schematic_levels(tmp_path / "run", corner, views)
    failures = judge_cell(found, "cml_and2_x1", load_ohm("cml_and2_x1", corner), greatest=True)
    assert any(failure.startswith("V_OH + V_OL") for failure in failures), failures
    assert any(failure.startswith("swing of") for failure in failures), failures


#=== Judge on made-up figures ==================================================
# Loads of 3000 ohm and supplies of 100 and 104 uA give 300 and 312 mV.

AND2 = {"cml_and2_x1_voh_drop_mv": 20.0, "cml_and2_x1_vol_drop_mv": 285.0,
        "cml_and2_x1_swing_mv": 265.0, "cml_and2_x1_swing_greatest_mv": 290.0,
        "supply_vand0_ua": 100.0, "supply_vand1_ua": 102.0, "supply_vand2_ua": 103.0,
        "supply_vand3_ua": 104.0}


def judged(order, **changes):
    found = dict(AND2, **changes)
    supplies = [found[f"supply_vand{n}_ua"] for n in range(4)]
    if order == "reversed":
        supplies.reverse()
    for n, value in enumerate(supplies):
        found[f"supply_vand{n}_ua"] = value
    return judge_cell(found, "cml_and2_x1", 3000.0, greatest=True)


@pytest.mark.parametrize("order", ["rising", "reversed"])
@pytest.mark.parametrize("changes, passes", [
    ({}, True),
    ({"cml_and2_x1_vol_drop_mv": 301.3}, True), ({"cml_and2_x1_vol_drop_mv": 301.5}, False),
    ({"cml_and2_x1_voh_drop_mv": 11.1, "cml_and2_x1_vol_drop_mv": 280.0}, True),
    ({"cml_and2_x1_voh_drop_mv": 10.9, "cml_and2_x1_vol_drop_mv": 280.0}, False),
    ({"cml_and2_x1_voh_drop_mv": 59.9, "cml_and2_x1_vol_drop_mv": 240.1}, True),
    ({"cml_and2_x1_voh_drop_mv": 60.1, "cml_and2_x1_vol_drop_mv": 239.9}, False),
    ({"cml_and2_x1_swing_mv": 180.1}, True), ({"cml_and2_x1_swing_mv": 179.9}, False),
    ({"cml_and2_x1_voh_drop_mv": -0.1, "cml_and2_x1_vol_drop_mv": 300.0}, False),
    ({"cml_and2_x1_swing_greatest_mv": 321.3}, True),
    ({"cml_and2_x1_swing_greatest_mv": 321.5}, False),
    ({"cml_and2_x1_swing_greatest_mv": 264.9}, False),
    ({"cml_and2_x1_swing_mv": math.nan}, False),
    ({"supply_vand2_ua": math.inf}, False),
])
def test_judge_cell_limits(order, changes, passes):
    assert (judged(order, **changes) == []) == passes


def test_judge_cell_missing_figure_fails():
    found = {name: value for name, value in AND2.items() if name != "supply_vand3_ua"}
    assert judge_cell(found, "cml_and2_x1", 3000.0, greatest=True) == [
        "figure supply_vand3_ua missing or not finite"]


def test_load_bodies_of_the_views():
    buf, and2 = VIEWS / "cml_buf_x1.spice", VIEWS / "cml_and2_x1.spice"
    assert load_bodies(buf, "cml_buf_x1", "Z") == [(0.5, 8.04)]
    assert load_bodies(and2, "cml_and2_x1", "Z_N") == [(0.5, 3.88), (0.5, 3.88)]


@pytest.mark.parametrize("new, output", [("+ VDD ZX VSS", "Z"), ("+ VDD Z_N VSS", "Z_N")])
def test_load_without_single_path_fails(tmp_path, new, output):
    path = tmp_path / "cml_buf_x1.spice"
    text = (VIEWS / "cml_buf_x1.spice").read_text()
    assert text.count("+ VDD Z VSS") == 1
    path.write_text(text.replace("+ VDD Z VSS", new))
    with pytest.raises(AssertionError, match=f"no single rppd on {output} of"):
        load_bodies(path, "cml_buf_x1", output)


def test_garbled_view_fails(tmp_path):
    path = tmp_path / "cml_buf_x1.spice"
    path.write_text((VIEWS / "cml_buf_x1.spice").read_text().replace("w='0.5u'", "w='half'", 1))
    with pytest.raises(netlist.SpiceError, match="not a number"):
        load_bodies(path, "cml_buf_x1", "Z")
