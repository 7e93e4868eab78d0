import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "fp_cpsff_1.spice"
SIGNOFF = ROOT / "signoff"
KIT = "ihp-sg13g2"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def figure(output, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]}") from None


def deck_params(deck):
    values = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    values[key] = number(value)
    return values


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT
    assert path.is_dir(), f"{path} is missing"
    return path


def run_deck(folder, deck, cell, params, corner="tt", temp=27, models=True, body=None):
    """Run a bench as signoff does, with models, parameters and cell ahead of the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {deck.name} at {corner}, {temp} C"]
    if models:
        lines.append(f".lib {kit() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_{corner}")
        init = (kit() / "libs.tech/ngspice/.spiceinit").read_text()
        (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    lines.append(f".temp {temp}")
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(f".include {cell}")
    text = body if body is not None else deck.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + text)
    result = subprocess.run([ngspice(), "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, PDK=KIT))
    tally = os.environ.get("FP_NGSPICE_TALLY")
    if tally:
        with open(tally, "a") as handle:
            handle.write(f"{folder}\n")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


# waveform written by the pulse bench

def read_waveform(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BenchError(f"{path} has no header")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}: short row {line!r}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path}: garbled row {line!r}") from None
    if len(columns["time"]) < 2:
        raise BenchError(f"{path} holds no samples")
    return columns


def crossing(time, values, level, rising, start):
    for i in range(1, len(time)):
        if time[i] <= start:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")


def margins_from_waveform(wave, vdd, edge_rise, edge_fall, ramp):
    time = wave["time"]
    clk, clkdb, s, sb, q = (wave[name] for name in ("v(clk)", "v(xdut.clkdb)", "v(xdut.s)", "v(xdut.sb)", "v(q)"))

    def capture(edge, last):
        start = edge - ramp - 100e-12
        begin = crossing(time, clk, vdd / 2, True, start)
        end = crossing(time, clkdb, vdd / 2, False, start)
        done = max(crossing(time, wave, vdd * level, rising, start) for wave, level, rising in last)
        width = end - begin
        return width, done - begin, (width - (done - begin)) / width * 100

    rise = capture(edge_rise, [(sb, 0.1, False), (q, 0.5, True)])
    fall = capture(edge_fall, [(s, 0.5, False), (q, 0.5, False)])
    return rise, fall


def test_waveform_reader_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(BenchError):
        read_waveform(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n0 0\n1e-12 nan-ish\n")
    with pytest.raises(BenchError):
        read_waveform(garbled)
    headless = tmp_path / "headless.dat"
    headless.write_text("0 0\n1e-12 1\n")
    with pytest.raises(BenchError):
        read_waveform(headless)


def test_figure_refuses_failed_missing_and_repeated_values():
    assert figure("pw_ps               =  3.27640e+02\n", "pw_ps") == pytest.approx(327.64)
    with pytest.raises(BenchError):
        figure("margin_pct          =   failed\n", "margin_pct")
    with pytest.raises(BenchError):
        figure("pw_ps = 1\n", "margin_pct")
    with pytest.raises(BenchError):
        figure("pw_ps = 1\npw_ps = 2\n", "pw_ps")


def test_crossing_picks_the_first_after_start():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossing(time, values, 0.5, True, 0.0) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, True, 1.5) == pytest.approx(2.5)
    assert crossing(time, values, 0.5, False, 0.0) == pytest.approx(1.5)
    with pytest.raises(BenchError):
        crossing(time, values, 2.0, True, 0.0)


# pulse bench on a behavioural stand-in, so every expected figure is known

PULSE = BENCHES / "pulse_cpsff_1.sp"
STANDIN_PULSE = CASES / "standin_pulse.spice"
BASE = dict(pw="400p", tsb="150p", tq="200p", ts="100p", tqf="180p", tsf="120p", sblev="0.02", xlev="0.05")


def run_standin_pulse(tmp_path, **changes):
    params = dict(vdd="1.2", clk_slew="20p", **{**BASE, **changes})
    output = run_deck(tmp_path, PULSE, STANDIN_PULSE, params, models=False)
    return {name: figure(output, name) for name in (
        "pw_ps", "pw_fall_ps", "t_rise_ps", "t_fall_ps", "margin_rise_pct", "margin_fall_pct", "margin_pct",
        "captured_rise", "captured_fall", "x_bottom_pct", "s_bump_pct", "valid_rise", "valid_fall")}


def margins(got):
    return ((got["pw_ps"] - got["t_rise_ps"]) / got["pw_ps"] * 100,
            (got["pw_fall_ps"] - got["t_fall_ps"]) / got["pw_fall_ps"] * 100)


@pytest.mark.parametrize("changes, t_rise, t_fall", [
    ({}, 200, 180),
    ({"tq": "100p", "tqf": "260p"}, 150, 260),
    ({"tsb": "250p"}, 250, 180),
    ({"tsf": "300p"}, 200, 300),
    ({"sblev": "0.099"}, 200, 180),
])
def test_pulse_bench_takes_the_later_event_and_the_lesser_margin(tmp_path, changes, t_rise, t_fall):
    got = run_standin_pulse(tmp_path, **changes)
    assert got["pw_ps"] == pytest.approx(400, abs=0.5)
    assert got["x_bottom_pct"] == pytest.approx(5, abs=0.01)
    assert got["t_rise_ps"] == pytest.approx(t_rise, abs=1)
    assert got["t_fall_ps"] == pytest.approx(t_fall, abs=1)
    assert (got["captured_rise"], got["captured_fall"]) == (1, 1)
    expected = min((400 - t_rise) / 4, (400 - t_fall) / 4)
    assert got["margin_pct"] == pytest.approx(expected, abs=0.3)


def test_pulse_bench_reads_sb_resting_above_the_threshold_as_late(tmp_path):
    got = run_standin_pulse(tmp_path, sblev="0.101")
    assert got["captured_rise"] == 1
    assert got["t_rise_ps"] > 1900
    assert got["margin_pct"] < -300


@pytest.mark.parametrize("changes, captured", [
    ({"tq": "30n", "tqf": "30n"}, (0, 0)),
    ({"tqf": "30n"}, (1, 0)),
    ({"tq": "-1n"}, (0, 1)),
])
def test_pulse_bench_fails_a_missed_capture(tmp_path, changes, captured):
    got = run_standin_pulse(tmp_path, **changes)
    assert (got["captured_rise"], got["captured_fall"]) == captured
    assert (got["margin_rise_pct"], got["margin_fall_pct"], got["margin_pct"]) == (-100, -100, -100)
    assert got["s_bump_pct"] == 100


@pytest.mark.parametrize("xlev, valid", [("0.49", 1), ("0.51", 0)])
def test_pulse_bench_needs_x_below_half_the_supply(tmp_path, xlev, valid):
    got = run_standin_pulse(tmp_path, xlev=xlev)
    assert (got["valid_rise"], got["valid_fall"]) == (valid, valid)
    assert got["margin_rise_pct"] == pytest.approx(50 if valid else -100, abs=0.3)
    assert got["margin_fall_pct"] == pytest.approx(55 if valid else -100, abs=0.3)


# CLKDB falling 5 ps before CLK rises or after CLK has begun to fall (1983 ps at a 20 ps slew)
@pytest.mark.parametrize("pw, valid", [(-5, 0), (5, 1), (1975, 1), (1990, 0)])
def test_pulse_bench_needs_clkdb_to_fall_between_the_clk_edges(tmp_path, pw, valid):
    got = run_standin_pulse(tmp_path, pw=f"{pw}p")
    assert got["pw_ps"] == pytest.approx(pw, abs=0.5)
    assert (got["valid_rise"], got["valid_fall"]) == (valid, valid)
    expected = margins(got) if valid else (-100, -100)
    assert got["margin_rise_pct"] == pytest.approx(expected[0], abs=0.3)
    assert got["margin_fall_pct"] == pytest.approx(expected[1], abs=0.3)


# a watched node already across 3 ps before CLK reaches half the supply, against 3 ps after;
# the other node of the same capture crosses late, so the earlier crossing decides
@pytest.mark.parametrize("shift, valid", [(-3, 0), (3, 1)])
@pytest.mark.parametrize("node, edge", [("tsb", "rise"), ("tq", "rise"), ("tsf", "fall"), ("tqf", "fall")])
def test_pulse_bench_needs_every_crossing_after_the_clk_edge(tmp_path, node, edge, shift, valid):
    got = run_standin_pulse(tmp_path, **{node: f"{shift}p"})
    assert got[f"valid_{edge}"] == valid
    assert got[f"margin_{edge}_pct"] == pytest.approx(margins(got)[edge == "fall"] if valid else -100, abs=0.3)
    assert got["margin_pct"] <= got[f"margin_{edge}_pct"] < 100


# keeper bench on a behavioural stand-in

KEEPER = BENCHES / "keeper_cpsff_1.sp"
STANDIN_KEEPER = CASES / "standin_keeper.spice"


KEEPER_BASE = dict(pw=400e-12, rup=100e3, rdn=5e3, rleak=1e12, cx=5e-15, tsb=2.5e-9, qlev=0)
LEVEL = 100 * 5e3 / 105e3


def run_standin_keeper(tmp_path, **changes):
    params = dict(vdd="1.2", **{**KEEPER_BASE, **changes})
    output = run_deck(tmp_path, KEEPER, STANDIN_KEEPER, params, models=False)
    return {name: figure(output, name) for name in (
        "x_low_pct", "qh_pct", "restore_ns", "stored", "pulsed", "emptied")}


def restore_time(rup, rdn, rleak, cx):
    low = rdn * rleak / (rdn + rleak)
    start = low / (rup + low)
    final = rleak / (rup + rleak)
    tau = cx * rup * rleak / (rup + rleak)
    return tau * math.log((final - start) / (final - 0.9)) * 1e9


def pull_down(level):
    return KEEPER_BASE["rup"] * level / (1 - level)


def test_keeper_bench_level_and_restore(tmp_path):
    got = run_standin_keeper(tmp_path)
    assert got["x_low_pct"] == pytest.approx(LEVEL, rel=1e-3)
    assert got["qh_pct"] == 0
    assert got["restore_ns"] == pytest.approx(restore_time(100e3, 5e3, 1e12, 5e-15), abs=2e-3)


def test_keeper_bench_restore_just_inside_and_past_ninety_percent(tmp_path):
    inside = 100e3 * 0.91 / 0.09
    got = run_standin_keeper(tmp_path / "inside", rleak=inside)
    assert got["restore_ns"] == pytest.approx(restore_time(100e3, 5e3, inside, 5e-15), abs=5e-3)
    never = run_standin_keeper(tmp_path / "past", rleak=100e3 * 0.89 / 0.11)
    assert never["emptied"] == 0
    assert never["restore_ns"] == 100


def test_keeper_bench_reads_an_x_that_never_falls_as_failing(tmp_path):
    got = run_standin_keeper(tmp_path, rdn=1e12)
    assert got["emptied"] == 0
    assert got["restore_ns"] == 100


@pytest.mark.parametrize("level, emptied", [(0.074, 1), (0.076, 0)])
def test_keeper_bench_restores_only_from_the_discharge_level(tmp_path, level, emptied):
    got = run_standin_keeper(tmp_path, rdn=pull_down(level))
    assert got["x_low_pct"] == pytest.approx(level * 100, rel=1e-3)
    assert got["emptied"] == emptied
    expected = restore_time(100e3, pull_down(level), 1e12, 5e-15) if emptied else 100
    assert got["restore_ns"] == pytest.approx(expected, abs=5e-3)


# SB ends the discharge 200 ps after the edge, and the pulse ends 20 ps before or after X
# is back above 90%
@pytest.mark.parametrize("lead, emptied", [(20e-12, 1), (-20e-12, 0)])
def test_keeper_bench_needs_x_below_ninety_percent_when_the_pulse_ends(tmp_path, lead, emptied):
    back = 200e-12 + restore_time(100e3, 5e3, 1e12, 5e-15) * 1e-9
    got = run_standin_keeper(tmp_path, tsb=200e-12, pw=back - lead)
    assert got["emptied"] == emptied
    assert got["restore_ns"] == pytest.approx(lead * 1e9 if emptied else 100, abs=3e-3)


# CLKDB falling 5 ps before CLK rises or after CLK has begun to fall (1983 ps at a 20 ps slew)
@pytest.mark.parametrize("pw, pulsed", [(-5e-12, 0), (5e-12, 1), (1975e-12, 1), (1990e-12, 0)])
def test_keeper_bench_needs_clkdb_to_fall_between_the_clk_edges(tmp_path, pw, pulsed):
    got = run_standin_keeper(tmp_path, pw=pw, rdn=100.0)
    assert got["pulsed"] == pulsed
    if pulsed:
        assert 0 < got["restore_ns"] < 2
    else:
        assert got["restore_ns"] == 100


# Q of xdut rising 30 or 37 ps before the edge (the check is 33 ps before it), and 6.7 or
# 3.3 ps before or after the last check, 20 ps before the end of the run
@pytest.mark.parametrize("tsb, stored", [(-30e-12, 1), (-37e-12, 0), (3.94e-9, 1), (3.95e-9, 0)])
def test_keeper_bench_needs_a_0_stored_and_a_1_captured(tmp_path, tsb, stored):
    got = run_standin_keeper(tmp_path, tsb=tsb)
    assert got["stored"] == stored
    if stored:
        assert got["x_low_pct"] == pytest.approx(LEVEL, rel=1e-3)
        assert got["qh_pct"] == 0
    else:
        assert (got["x_low_pct"], got["qh_pct"], got["restore_ns"]) == (100, 100, 100)


@pytest.mark.parametrize("qlev, x_low", [(0.49, LEVEL), (0.51, 100)])
def test_keeper_bench_reads_x_only_where_qh_shows_the_sb_force(tmp_path, qlev, x_low):
    got = run_standin_keeper(tmp_path, qlev=qlev)
    assert got["qh_pct"] == pytest.approx(qlev * 100, rel=1e-3)
    assert got["x_low_pct"] == pytest.approx(x_low, rel=1e-3)


@pytest.mark.parametrize("level, qh", [(0.49, 0), (0.51, 100)])
def test_keeper_bench_reads_qh_only_where_x_shows_the_clkdb_force(tmp_path, level, qh):
    got = run_standin_keeper(tmp_path, rdn=pull_down(level))
    assert got["x_low_pct"] == pytest.approx(level * 100, rel=1e-3)
    assert got["qh_pct"] == qh


# the cell itself: a second computation of the two figures signoff does not simulate again

@pytest.mark.parametrize("corner, vdd, temp, slew", [("tt", 1.2, 27, "20p"), ("ss", 1.08, 125, "300p")])
def test_capture_margin_recomputed_from_waveform(tmp_path, corner, vdd, temp, slew):
    output = run_deck(tmp_path, PULSE, CELL, dict(vdd=vdd, clk_slew=slew), corner=corner, temp=temp)
    params = deck_params(PULSE)
    ramp = number(slew) / 0.6
    rise, fall = margins_from_waveform(read_waveform(tmp_path / "pulse_cpsff_1.dat"), vdd,
                                       params["edge2"], params["edge3"], ramp)
    assert figure(output, "pw_ps") == pytest.approx(rise[0] * 1e12, abs=0.5)
    assert figure(output, "t_rise_ps") == pytest.approx(rise[1] * 1e12, abs=0.5)
    assert figure(output, "t_fall_ps") == pytest.approx(fall[1] * 1e12, abs=0.5)
    assert figure(output, "margin_rise_pct") == pytest.approx(rise[2], abs=0.2)
    assert figure(output, "margin_fall_pct") == pytest.approx(fall[2], abs=0.2)
    assert figure(output, "margin_pct") == pytest.approx(min(rise[2], fall[2]), abs=0.2)
    assert (figure(output, "captured_rise"), figure(output, "captured_fall")) == (1, 1)


SETTLE = """
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLKH 0 {vdd}
vd DH 0 {vdd}
xhold DH CLKH QH VDD VSS fp_cpsff_1
vforce_clkdb xhold.clkdb 0 {vdd}
vforce_sb xhold.sb 0 {vdd}
.ic v(xhold.x)={vdd}
.tran 10p 30n uic
.meas tran x_end find v(xhold.x) at=30n
.meas tran x_end_pct param='x_end/vdd*100'
.control
run
quit
.endc
.end
"""


@pytest.fixture(scope="session")
def keeper_point(tmp_path_factory):
    """The keeper bench on the cell as it stands, run once for each operating point."""
    outputs = {}

    def point(vdd, corner="tt", temp=27):
        key = (vdd, corner, temp)
        if key not in outputs:
            folder = tmp_path_factory.mktemp(f"keeper_{corner}")
            outputs[key] = run_deck(folder, KEEPER, CELL, dict(vdd=vdd), corner=corner, temp=temp)
        return outputs[key]

    return point


@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.2, 27), ("sf", 1.08, -40)])
def test_x_level_matches_a_long_transient(tmp_path, keeper_point, corner, vdd, temp):
    point = keeper_point(vdd, corner, temp)
    settled = run_deck(tmp_path / "tran", KEEPER, CELL, dict(vdd=vdd), corner=corner, temp=temp,
                       body=SETTLE)
    x_low = figure(point, "x_low_pct")
    x_end = figure(settled, "x_end_pct")
    assert 1.0 < x_low < 7.5
    assert x_low == pytest.approx(x_end, rel=0.05)


# the figures move with the circuit: SB held low turns the conditional device off, and a force on
# a net the cell does not have leaves the latch free, which the printed QH shows

def run_keeper_op(folder, change):
    text = KEEPER.read_text().split("\n", 1)[1]
    assert text.count(change[0]) == 1
    return run_deck(folder, KEEPER, CELL, dict(vdd=1.2), body=text.replace(*change))


def test_x_stays_high_with_the_conditional_device_held_off(tmp_path, keeper_point):
    normal = keeper_point(1.2)
    held_off = run_keeper_op(tmp_path / "off", ("vforce_sb xhold.sb 0 {vdd}", "vforce_sb xhold.sb 0 0"))
    assert figure(normal, "x_low_pct") < 7.5
    # the row's figure reads 100 once QH rises, so the level itself is read too
    assert figure(held_off, "x_op_pct") > 95
    assert figure(held_off, "x_low_pct") > 95


def test_qh_shows_a_force_that_missed_its_net(tmp_path, keeper_point):
    normal = keeper_point(1.2)
    missed = run_keeper_op(tmp_path / "missed", ("vforce_sb xhold.sb 0 {vdd}", "vforce_sb xhold.nosuch 0 {vdd}"))
    assert figure(normal, "qh_pct") < 10
    assert figure(missed, "qh_op_pct") > 90
    assert figure(missed, "qh_pct") > 90


# every row of both benches, on behavioural cells and on two broken schematics

STANDIN_CELL = CASES / "standin_cell.spice"
ROW_NAMES = {"cpsff_1_capture_margin", "cpsff_1_capture_margin_fall", "cpsff_1_x_discharge",
             "cpsff_1_x_restore", "cpsff_1_hold_forced"}


def bench_rows():
    rows = {}
    for name in ("finch_pulse.toml", "finch_pulse.limits.toml"):
        with open(SIGNOFF / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bench, _, quantity = row["figure"].partition(".")
                if bench in ("pulse_cpsff_1", "keeper_cpsff_1"):
                    rows[row["name"]] = (bench, quantity, row.get("min"), row.get("max"))
    return rows


def judge(folder, cell, params, models):
    """Each row's figure and whether it meets the row, from one run of each bench at tt 27 C."""
    outputs = {
        "pulse_cpsff_1": run_deck(folder / "pulse", PULSE, cell, dict(params, clk_slew="20p"), models=models),
        "keeper_cpsff_1": run_deck(folder / "keeper", KEEPER, cell, params, models=models),
    }
    verdict = {}
    for name, (bench, quantity, low, high) in bench_rows().items():
        value = figure(outputs[bench], quantity)
        verdict[name] = (value, (low is None or value >= low) and (high is None or value <= high))
    return verdict


def test_rows_of_both_benches_are_the_ones_judged_here():
    rows = bench_rows()
    assert set(rows) == ROW_NAMES
    assert all(low is not None or high is not None for _, _, low, high in rows.values())


def test_every_row_passes_on_the_working_behavioural_cell(tmp_path):
    verdict = judge(tmp_path, STANDIN_CELL, dict(vdd=1.2, pw="400p", store=1, discharge=1), models=False)
    assert all(met for _, met in verdict.values()), verdict


@pytest.mark.parametrize("fault", [dict(store=0, discharge=1), dict(store=1, discharge=0)])
def test_every_row_fails_on_a_broken_behavioural_cell(tmp_path, fault):
    verdict = judge(tmp_path, STANDIN_CELL, dict(vdd=1.2, pw="400p", **fault), models=False)
    assert not any(met for _, met in verdict.values()), verdict


def broken_cell(folder, pattern, replacement):
    text, count = re.subn(pattern, replacement, CELL.read_text(), flags=re.M)
    assert count == 1, f"{pattern!r} matched {count} lines"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "fp_cpsff_1.spice"
    path.write_text(text)
    return path


# CLKD2 never falls, so CLKDB stays low, and W is pulled to ground while CLK is low
@pytest.mark.slow
def test_every_row_fails_with_the_drain_of_xc2n_on_w(tmp_path):
    cell = broken_cell(tmp_path, r"^XC2N CLKD2 ", "XC2N W ")
    verdict = judge(tmp_path, cell, dict(vdd=1.2), models=True)
    assert not any(met for _, met in verdict.values()), verdict


# the pulse outlasts the restore, so X is back above 90% before CLKDB falls
@pytest.mark.slow
def test_restore_fails_with_xc4p_twice_as_long(tmp_path):
    cell = broken_cell(tmp_path, r"^(XC4P .* l=)450\.00n", r"\g<1>900.00n")
    verdict = judge(tmp_path, cell, dict(vdd=1.2), models=True)
    assert verdict.pop("cpsff_1_x_restore") == (100, False)
    assert all(met for _, met in verdict.values()), verdict
