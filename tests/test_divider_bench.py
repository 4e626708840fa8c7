#-------------------------------------------------------------------------------
# test_divider_bench.py  divider post script, slow edge, slave level sum
#-------------------------------------------------------------------------------

import bisect
import re

import pytest

from bench import ROOT, deck_body, rppd_ohm, run
from ignis_cml.characterise import cells, divider, liberty

CASES = ROOT / "tests" / "cases" / "divider"
DECK  = ROOT / "benches" / "divider.sp"
RAMP  = 20e-12
DELAY = 60e-12
HIGH  = 1.18
LOW   = 0.88


def corners(delay, bit, targets, first):
    """Corner points of a signal that ramps to targets[i] from delay + i * bit."""
    points, level = [(0.0, first)], first
    for index, target in enumerate(targets):
        start = delay + index * bit
        points += [(start, level), (start + RAMP, target)]
        level = target
    return points


def level(points, time):
    index = min(max(1, bisect.bisect_left([point[0] for point in points], time)), len(points) - 1)
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v1 if t1 == t0 else v0 + (v1 - v0) * (min(max(time, t0), t1) - t0) / (t1 - t0)


def wave(rate, per_period=1, high=HIGH, low=LOW, short=None, stops=None):
    """Q and Q_N as trapezoids, per_period bits a clock period, and the clock.

    short = (bit index, level that bit reaches); stops = bit index after
    which Q holds."""
    stop = divider.PERIODS / rate
    count = int(divider.PERIODS * per_period)
    targets = [high if index % 2 else low for index in range(count)]
    if short:
        targets[short[0]] = short[1]
    if stops is not None:
        targets[stops:] = [targets[stops]] * (count - stops)
    q = corners(DELAY, 1 / rate / per_period, targets, high)
    clock = corners(0.0, 0.5 / rate, [1.16 if index % 2 == 0 else 0.85
                                      for index in range(2 * divider.PERIODS)], 0.85)
    times = sorted({time for time, _ in q + clock if time <= stop} | {stop})
    rows = ["time v(q) v(qn) v(ck) v(ckn)"]
    for time in times:
        value, tick = level(q, time), level(clock, time)
        rows.append(f"{time:.9g} {value:.6g} {high + low - value:.6g} {tick:.6g} {2.01 - tick:.6g}")
    return "\n".join(rows) + "\n"


def write(folder, words, passing, slow=1, **fault):
    for word in words:
        rate = float(word)
        if rate <= passing:
            text = wave(rate, **(fault if rate == 1.28e9 else {}))
        else:
            text = wave(rate, high=1.09, low=0.97)
        (folder / f"divider_{word}").write_text(text)
    (folder / "divider_slow").write_text(wave(divider.SLOW, per_period=slow))


def garble(path):
    rows = path.read_text().splitlines()
    rows[5] = " ".join(rows[5].split()[:1] + ["x"] + rows[5].split()[2:])
    path.write_text("\n".join(rows) + "\n")


def post(folder, deck="rates_up.sp"):
    return divider.main(["--deck", str(CASES / deck), "--folder", str(folder)])


def figures(output):
    return dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))


#=== Post script ===============================================================


@pytest.mark.parametrize("deck", ["rates_up.sp", "rates_down.sp"])
def test_highest_passing_rate_in_either_order(tmp_path, capsys, deck):
    words, _ = divider.rates(CASES / deck)
    write(tmp_path, words, passing=2.0e9)
    assert post(tmp_path, deck) == 0
    found = figures(capsys.readouterr().out)
    assert found["max_ghz"] == "2.00"
    assert float(found["open_1g28_mv"]) == pytest.approx(300, abs=0.01)
    assert float(found["open_2g56_mv"]) == pytest.approx(120, abs=0.01)


# Each fault is put on the 1.28 GHz file alone; 2.0 GHz still passes.
@pytest.mark.parametrize("fault", [{"stops": 3}, {"per_period": 2}, {"short": (5, LOW + 0.2)}],
                         ids=["stops", "clock_rate", "short_bit"])
def test_faulty_output_fails_the_rate(tmp_path, capsys, fault):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9, **fault)
    assert post(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["open_1g28_mv"]) < 250
    assert found["max_ghz"] == "2.00"


def test_crossing_counts_of_the_faults():
    assert divider.judge(wave(1.28e9), 1.28e9) == (pytest.approx(0.30), 8)
    assert divider.judge(wave(1.28e9, stops=3), 1.28e9) == (0.0, 0)
    assert divider.judge(wave(1.28e9, per_period=2), 1.28e9) == (0.0, 16)
    assert divider.judge(wave(1.28e9, per_period=0.5), 1.28e9) == (0.0, 4)


@pytest.mark.parametrize("opening, highest", [(0.251, "1.28"), (0.249, "1.00")])
def test_weakest_bit_at_the_limit(tmp_path, capsys, opening, highest):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=1.28e9, short=(5, LOW + opening))
    assert post(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["open_1g28_mv"]) == pytest.approx(opening * 1e3, abs=0.01)
    assert found["max_ghz"] == highest


def test_no_passing_rate_prints_no_maximum(tmp_path, capsys):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=0.0)
    assert post(tmp_path) == 0
    output = capsys.readouterr().out
    assert "max_ghz" not in output
    assert "no clock rate of the list opens 250 mV" in output


def test_missing_waveform_fails(tmp_path, capsys):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    (tmp_path / "divider_2.0e9").unlink()
    assert post(tmp_path) == 1
    captured = capsys.readouterr()
    assert "no waveform" in captured.err
    assert "max_ghz" not in captured.out


def test_garbled_waveform_fails(tmp_path, capsys):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    garble(tmp_path / "divider_1.0e9")
    assert post(tmp_path) == 1
    assert "holds 'x'" in capsys.readouterr().err


def test_cut_waveform_fails(tmp_path, capsys):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    path = tmp_path / "divider_1.28e9"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    assert post(tmp_path) == 1
    assert "waveform spans" in capsys.readouterr().err


@pytest.mark.parametrize("deck, message", [("rates_no_floor.sp", "lacks 1.28e\\+09"),
                                           ("rates_no_stretch.sp", "lacks 2.56e\\+09"),
                                           ("rates_garbled.sp", "no number"),
                                           ("rates_two_loops.sp", "2 foreach rate loops")])
def test_bad_rate_list_fails(tmp_path, capsys, deck, message):
    assert post(tmp_path, deck) == 1
    assert re.search(message, capsys.readouterr().err)


def test_the_bench_lists_its_floor_and_stretch_rates():
    _, values = divider.rates(DECK)
    assert 1.28e9 in values and 2.56e9 in values
    steps = sorted(values)
    # from the floor to a rate past the highest that divides at tt (2.75 GHz)
    assert steps[0] == 1.28e9 and steps[-1] >= 3.0e9
    assert max(b - a for a, b in zip(steps, steps[1:])) <= 0.25e9 + 1
    periods = re.findall(r"let stop = (\d+) / \$rate", DECK.read_text())
    assert periods == [str(divider.PERIODS)]


#=== Slow clock edge ===========================================================


# Three crossings a clock period is how the divider fails with slow edges.
@pytest.mark.parametrize("slow, opening", [(1, "300.00"), (3, "0.00")], ids=["divides", "triple"])
def test_slow_run_is_judged_like_a_rate(tmp_path, capsys, slow, opening):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9, slow=slow)
    assert post(tmp_path) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["open_slow_mv"] == opening
    assert found["max_ghz"] == "2.00"
    assert ("does not divide a 0.25 GHz clock in divider_slow (24 crossings" in output) == (slow == 3)


@pytest.mark.parametrize("fault, message", [("missing", "no waveform"), ("garbled", "holds 'x'")])
def test_bad_slow_waveform_fails(tmp_path, capsys, fault, message):
    words, _ = divider.rates(CASES / "rates_up.sp")
    write(tmp_path, words, passing=2.0e9)
    path = tmp_path / "divider_slow"
    if fault == "missing":
        path.unlink()
    else:
        garble(path)
    assert post(tmp_path) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "divider_slow" in captured.err
    assert "open_slow_mv" not in captured.out and "max_ghz" not in captured.out


def test_slow_slew_is_the_clock_pins_max_transition():
    text = DECK.read_text()

    def param(name, unit=""):
        pattern = rf"^\.param .*\b{name}=([\d.e]+){unit}(?!\w)"
        return [float(value) for value in re.findall(pattern, text, re.M)]

    assert param("slow_slew", "n") == [cells.SLEWS[-1]]
    assert param("slow_freq") == [divider.SLOW]
    assert [float(share) for share in re.findall(r"slow_edge=\{slow_slew/(\S+)\}", text)] == [cells.RAMP]
    assert re.findall(r"let stop = (\d+) / slow_freq", text) == [str(divider.PERIODS)]
    for corner in ("tt", "ss"):
        top = liberty.read(ROOT / "views" / "lib" / f"ignis_cml_{corner}.lib")
        assert top.attributes["time_unit"] == "1ns"
        latch = top.find("cell", "cml_dlat_x1")
        assert latch, f"ignis_cml_{corner}.lib holds no cml_dlat_x1"
        for pin in ("G", "G_N"):
            assert float(latch[0].one("pin", pin).attributes["max_transition"]) == cells.SLEWS[-1]


#=== Slave against tail times load =============================================


# The slave holds with its tail through the two loads, so the drops of Q and
# Q_N add up to its tail current times one load of two rppd halves.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_slave_levels_against_tail_times_load(tmp_path, corner):
    cells = [ROOT / "build" / "extracted" / f"{name}.spice"
             for name in ("cml_dlat_x1", "cml_buf_x1", "cml_bias_x1")]
    for path in cells:
        assert path.is_file(), f"{path} is missing: run make extract"
    body = re.sub(r"^foreach rate.*?(?=^\.endc$)", "", deck_body(DECK), flags=re.M | re.S)
    assert "foreach" not in body and "wrdata" not in body
    found = run(body, cells, corner, tmp_path / "divider")
    ohm = 2 * rppd_ohm(tmp_path / "load", corner, 0.5, 3.88)
    drops = (found["slave_voh_drop_mv"] + found["slave_vol_drop_mv"]) * 1e-3
    assert drops == pytest.approx(found["slave_tail_ua"] * 1e-6 * ohm, rel=0.03)
    assert 0 < found["slave_swing_mv"] * 1e-3 < found["slave_tail_ua"] * 1e-6 * ohm
