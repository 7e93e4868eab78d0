import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "fp_cpsff_1.spice"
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
        "pw_ps", "t_rise_ps", "t_fall_ps", "margin_rise_pct", "margin_fall_pct", "margin_pct",
        "captured_rise", "captured_fall", "x_bottom_pct")}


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
])
def test_pulse_bench_fails_a_missed_capture(tmp_path, changes, captured):
    got = run_standin_pulse(tmp_path, **changes)
    assert (got["captured_rise"], got["captured_fall"]) == captured
    assert got["margin_pct"] == -100


# keeper bench on a behavioural stand-in

KEEPER = BENCHES / "keeper_cpsff_1.sp"
STANDIN_KEEPER = CASES / "standin_keeper.spice"


def run_standin_keeper(tmp_path, rup=100e3, rdn=5e3, rleak=1e12, cx=5e-15, pw=400e-12):
    params = dict(vdd="1.2", pw=pw, rup=rup, rdn=rdn, rleak=rleak, cx=cx)
    output = run_deck(tmp_path, KEEPER, STANDIN_KEEPER, params, models=False)
    return figure(output, "x_low_pct"), figure(output, "restore_ns")


def restore_time(rup, rdn, rleak, cx):
    low = rdn * rleak / (rdn + rleak)
    start = low / (rup + low)
    final = rleak / (rup + rleak)
    tau = cx * rup * rleak / (rup + rleak)
    return tau * math.log((final - start) / (final - 0.9)) * 1e9


def test_keeper_bench_level_and_restore(tmp_path):
    x_low, restore = run_standin_keeper(tmp_path)
    assert x_low == pytest.approx(100 * 5e3 / 105e3, rel=1e-3)
    assert restore == pytest.approx(restore_time(100e3, 5e3, 1e12, 5e-15), abs=2e-3)


def test_keeper_bench_restore_just_inside_and_past_ninety_percent(tmp_path):
    inside = 100e3 * 0.91 / 0.09
    _, restore = run_standin_keeper(tmp_path / "inside", rleak=inside)
    assert restore == pytest.approx(restore_time(100e3, 5e3, inside, 5e-15), abs=5e-3)
    _, never = run_standin_keeper(tmp_path / "past", rleak=100e3 * 0.89 / 0.11)
    assert never > 3.0


def test_keeper_bench_reads_an_x_that_never_falls_as_negative(tmp_path):
    _, restore = run_standin_keeper(tmp_path, rdn=1e12)
    assert restore < 0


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
    assert figure(held_off, "x_low_pct") > 95


def test_qh_shows_a_force_that_missed_its_net(tmp_path, keeper_point):
    normal = keeper_point(1.2)
    missed = run_keeper_op(tmp_path / "missed", ("vforce_sb xhold.sb 0 {vdd}", "vforce_sb xhold.nosuch 0 {vdd}"))
    assert figure(normal, "qh_pct") < 10
    assert figure(missed, "qh_pct") > 90
