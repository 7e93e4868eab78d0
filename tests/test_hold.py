import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from test_benches import BENCHES, CASES, ROOT, SIGNOFF, figure, run_deck

SCRIPT = BENCHES / "hold_cpsff_1.py"
DECK = BENCHES / "hold_cpsff_1.sp"
HOLD_CASES = CASES / "hold"
STANDIN = HOLD_CASES / "standin_hold.spice"
FOLDER = "tt_1p20V_27C"
LIBERTY = HOLD_CASES / f"finch_pulse_{FOLDER}.lib"
VDD = 1.2
DATA_SLEWS = (0.0186, 0.3, 1.263)
CLOCK_SLEWS = (0.0186, 0.1, 0.3)

# the stand-in's times are in seconds, and 1 s puts an event after the end of every run
QUIET = dict(tq=200e-12, lift1=0, lift2=0, back1=1, glitch1=1, flip2=1, apart1=1, apart2=1, xlev1=1, xlev2=1,
             pick_rising=1, pick_d=1.263e-9, pick_c=0.3e-9)


def load_script():
    spec = importlib.util.spec_from_file_location("hold_cpsff_1", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tally(folder, runs):
    path = os.environ.get("FP_NGSPICE_TALLY")
    if path and runs:
        with open(path, "a") as handle:
            handle.write(f"{folder}\n" * runs)


def run_bench(folder, liberty=None, corner="tt", netlist=STANDIN, **changes):
    """The bench script on the stand-in at tt 27 C, as signoff runs it, with the stand-in's levels changed.

    liberty is the text of the library, by default the one in tests/cases/hold, and "" leaves it out."""
    params = {**QUIET, **changes}
    params.setdefault("pick_lift1", params["lift1"])
    params.setdefault("pick_lift2", params["lift2"])
    library = folder / "lib" / FOLDER
    library.mkdir(parents=True, exist_ok=True)
    if liberty != "":
        (library / LIBERTY.name).write_text(LIBERTY.read_text() if liberty is None else liberty)
    header = folder / "header.spice"
    header.write_text(f".temp 27\n.param vdd={VDD}\n" + "".join(f".param {key}={value!r}\n" for key, value in params.items()))
    run = folder / "run"
    run.mkdir(exist_ok=True)
    told = dict(CORNER=corner, DIR=run, VDD=VDD, TEMP=27, HEADER=header, NETLIST=netlist)
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder / "lib")], cwd=ROOT, capture_output=True, text=True,
                            timeout=120, env=os.environ | {f"SIGNOFF_{key}": str(value) for key, value in told.items()})
    runs = re.search(r"^ngspice: (\d+) runs", result.stdout, re.M)
    tally(folder, int(runs.group(1)) if runs else 0)
    return result


def figures(result):
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figure(result.stdout, "slow_d_pct"), figure(result.stdout, "q_pct")


def refused(result, words):
    assert result.returncode != 0, result.stdout[-2000:]
    assert not re.search(r"^\s*(slow_d_pct|q_pct)\s*=", result.stdout, re.M), result.stdout
    lines = result.stderr.strip().split("\n")
    assert len(lines) == 1 and words in lines[0], result.stderr


def hold_row_limit():
    with open(SIGNOFF / "finch_pulse.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["figure"].startswith("hold_cpsff_1.")]
    assert len({row["max"] for row in rows}) == 1
    return rows[0]["max"]


# the rows and the corners they run at

def test_hold_rows_run_at_the_corners_that_have_a_liberty():
    with open(SIGNOFF / "finch_pulse.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(SIGNOFF / "finch_pulse.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    with open(ROOT / "char" / "library.toml", "rb") as handle:
        described = set(tomllib.load(handle)["corner"])
    rows = {row["name"]: row for row in config["spec"] if row["figure"].startswith("hold_cpsff_1.")}
    assert {name: row["figure"] for name, row in rows.items()} == {
        "cpsff_1_hold_slow_d": "hold_cpsff_1.slow_d_pct", "cpsff_1_hold_kept": "hold_cpsff_1.q_pct"}
    with_liberty = {corner["name"] for corner in limits["corner"] if corner.get("lib")}
    assert with_liberty < {corner["name"] for corner in limits["corner"]}
    assert with_liberty <= described
    for row in rows.values():
        assert set(row["corners"]) == with_liberty and row["max"] == 50


# refusals, before or instead of a figure

HOLD_FALL = """        fall_constraint (fp_constraint) {
          values ( \\
            "-0.05, 0.212, 0.213", \\
            "0.221, 0.222, 0.223", \\
            "0.731, 0.732, 0.733" \\
          );
        }
"""
LIBERTY_FAULTS = {
    "missing_table": ([(HOLD_FALL, "")], "fall_constraint found 0 times"),
    "garbled": ([('"0.321, ', '"0.3z1, ')], "not a list of numbers"),
    "not_finite": ([('"0.321, ', '"nan, ')], "not finite"),
    "missing_entry": ([('"0.221, 0.222, 0.223"', '"0.221, 0.222"')], "does not fit its indexes"),
    "missing_point": ([('index_1 ("0.0186, 0.3, 1.263")', 'index_1 ("0.0186, 1.263")'),
                       ('"0.321, 0.322, 0.323", \\\n', "")], "D slews"),
    "other_temperature": ([("nom_temperature : 27;", "nom_temperature : 125;")], "nom_temperature 125"),
}


@pytest.mark.parametrize("fault", LIBERTY_FAULTS)
def test_bench_refuses_a_faulty_liberty(tmp_path, fault):
    changes, words = LIBERTY_FAULTS[fault]
    text = LIBERTY.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    refused(run_bench(tmp_path, liberty=text), words)


def test_bench_refuses_a_missing_liberty(tmp_path):
    refused(run_bench(tmp_path, liberty=""), "is missing")


def test_bench_refuses_a_corner_with_no_liberty(tmp_path):
    refused(run_bench(tmp_path, corner="sf"), "corner sf has no Liberty")


def test_bench_refuses_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    refused(run_bench(tmp_path, netlist=netlist), "ngspice")


def test_bench_refuses_a_failed_measure(tmp_path):
    netlist = tmp_path / "no_x.spice"
    text, count = re.subn(r"(?m)^vx X .*\n(\+.*\n)", "", STANDIN.read_text())
    assert count == 1
    netlist.write_text(text)
    refused(run_bench(tmp_path, netlist=netlist), "v(xdut.x)")


def test_trials_that_did_not_finish_are_refused(tmp_path):
    deck = tmp_path / "quits.sp"
    deck.write_text("* ends after loading\n.param a=1\nv1 n 0 {a}\nr1 n 0 1k\n.tran 1p 10p\n.control\nquit\n.endc\n.end\n")
    script = load_script()
    with pytest.raises(script.BenchError, match="0 of 2 trials finished"):
        script.run_trials(deck, [dict(a=1), dict(a=2)])


# every entry of both tables, each at its own slews and hold

def test_bench_runs_every_entry_at_its_hold(tmp_path):
    result = run_bench(tmp_path)
    assert figures(result) == (0, 0)
    found = re.findall(r"^hold_rising (\w+)_constraint at D (\S+) ns, CLK (\S+) ns, hold (\S+) ps: ", result.stdout, re.M)
    text = LIBERTY.read_text()
    expected = []
    for edge in ("rise", "fall"):
        table = re.search(rf"hold_rising;.*?{edge}_constraint \(fp_constraint\) \{{(.*?)\}}", text, re.S).group(1)
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', table)]
        expected += [(edge, data, clock, rows[i][j]) for i, data in enumerate(DATA_SLEWS) for j, clock in enumerate(CLOCK_SLEWS)]
    assert [entry[:3] for entry in expected] == [(edge, float(data), float(clock)) for edge, data, clock, _ in found]
    assert [float(hold) / 1e3 for *_, hold in found] == pytest.approx([entry[3] for entry in expected], abs=1e-4)
    assert "ngspice: 18 runs in one process" in result.stdout


# source times and slews, measured on the deck itself

@pytest.mark.parametrize("rising, dslew, cslew, hold", [
    (1, 1.263e-9, 0.3e-9, 0.342258e-9),
    (0, 0.0186e-9, 0.1e-9, -0.05e-9),
    (1, 0.3e-9, 0.0186e-9, 1.1e-9),
])
def test_deck_places_the_edges_of_the_characteriser_hold_deck(tmp_path, rising, dslew, cslew, hold):
    move, back = ("rise", "fall") if rising else ("fall", "rise")
    watched = [("clk1", "CLK", "rise", 1), ("clk_fall", "CLK", "fall", 1), ("clk2", "CLK", "rise", 2),
               ("d1", "D", move, 1), ("d_back", "D", back, 1), ("d2", "D", move, 2)]
    extra = []
    for name, node, edge, count in watched:
        for level, suffix in ((0.5, ""), (0.2, "_20"), (0.8, "_80")):
            extra.append(f".meas tran {name}{suffix} when v({node})={level * VDD} {edge}={count}")
    body = DECK.read_text().split("\n", 1)[1]
    defaults = re.search(r"(?m)^\.param cslew=.*$", body).group(0)
    body = body.replace(defaults, f".param cslew={cslew} dslew={dslew} hold={hold} rising={rising} load=0.01p")
    body = body.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")
    params = dict(QUIET, vdd=VDD, pick_lift1=0, pick_lift2=0)
    output = run_deck(tmp_path, DECK, STANDIN, params, models=False, body=body)
    tally(tmp_path, 1)

    cr, dr = cslew / 0.6, dslew / 0.6
    t1 = 0.2e-9 + cr / 2 + max(0, dr / 2 - hold)
    judge1 = t1 + max(0.8e-9 + cr / 2, hold + dr / 2) + 3e-9
    t2 = judge1 + cr / 2 + 0.1e-9
    judge2 = t2 + max(0.8e-9 + cr / 2, hold + dr / 2) + 3e-9
    times = dict(clk1=t1, clk_fall=t1 + 0.7e-9 + cr / 2, clk2=t2, d1=t1 + hold,
                 d_back=t1 + max(0.8e-9 + cr / 2, hold + dr / 2 + 0.1e-9), d2=t2 + hold)
    slews = dict(clk1=cslew, clk_fall=50e-12, clk2=cslew, d1=dslew, d_back=50e-12, d2=dslew)
    for name, time in times.items():
        assert figure(output, name) == pytest.approx(time, abs=0.5e-12), name
        assert abs(figure(output, f"{name}_80") - figure(output, f"{name}_20")) == pytest.approx(slews[name], rel=0.01), name
    assert figure(output, "t_judge1") == pytest.approx(judge1, rel=1e-5)
    assert figure(output, "t_judge2") == pytest.approx(judge2, rel=1e-5)
    assert figure(output, "t_edge2") == pytest.approx(t2, rel=1e-5)


# decisions of the deck on the stand-in, each just inside and just past its threshold

# a negative share parts S and SB the wrong way, with Q still on the stored rail
@pytest.mark.parametrize("point", [1, 2])
@pytest.mark.parametrize("apart, expected", [(0.51, 0), (0.49, 100), (-0.6, 100)])
def test_latch_must_be_half_a_supply_apart_at_each_judge_point(tmp_path, point, apart, expected):
    assert figures(run_bench(tmp_path, **{f"apart{point}": apart})) == (expected, expected)


@pytest.mark.parametrize("point", [1, 2])
@pytest.mark.parametrize("level, expected", [(0.91, 0), (0.89, 100)])
def test_x_must_be_back_above_ninety_percent_at_each_judge_point(tmp_path, point, level, expected):
    assert figures(run_bench(tmp_path, **{f"xlev{point}": level})) == (expected, expected)


# past half the supply at judge point 1, Q has crossed a second time, which fails the trial outright
@pytest.mark.parametrize("edge, lift, expected", [(1, 0.49, 49), (1, 0.51, 100), (2, 0.49, 49), (2, 0.51, 51)])
def test_figure_is_the_distance_of_q_from_its_rail(tmp_path, edge, lift, expected):
    slow, worst = figures(run_bench(tmp_path, **{f"lift{edge}": lift}))
    assert worst == pytest.approx(expected, abs=0.01)
    assert slow == pytest.approx(expected, abs=0.01)
    assert (worst <= hold_row_limit()) == (lift < 0.5)


@pytest.mark.parametrize("changes", [
    dict(flip2=1.6e-9),
    dict(flip2=3.5e-9),
    dict(back1=1.6e-9),
    dict(back1=1.6e-9, glitch1=100e-12),
    dict(tq=1),
], ids=["late_flip_at_edge2", "flip_just_before_judge2", "late_flip_back_at_edge1", "glitch_after_edge1", "no_switch"])
def test_q_that_leaves_the_stored_value_reads_as_failing(tmp_path, changes):
    slow, worst = figures(run_bench(tmp_path, **changes))
    assert slow >= 100 and worst >= 100


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_trial_takes_the_worse_edge(tmp_path, first, second):
    # the first entry has the sharpest clock, where the window of edge 2 starts after judge point 1
    got = figures(run_bench(tmp_path, pick_d=0.0186e-9, pick_c=0.0186e-9, pick_lift1=first, pick_lift2=second))
    assert got == pytest.approx((0, 30), abs=0.01)


@pytest.mark.parametrize("rising, data, clock, slow", [
    (1, 0.0186e-9, 0.0186e-9, 20),
    (0, 1.263e-9, 0.3e-9, 20),
    (1, 1.263e-9, 0.3e-9, 40),
], ids=["first_entry", "last_entry", "slow_d_entry"])
def test_bench_takes_the_worst_entry(tmp_path, rising, data, clock, slow):
    got = figures(run_bench(tmp_path, lift2=0.2, pick_rising=rising, pick_d=data, pick_c=clock, pick_lift2=0.4))
    assert got == pytest.approx((slow, 40), abs=0.01)
