import re

import pytest

from test_benches import BENCHES, CASES, ROOT, BenchError, figure, read_waveform, run_deck
from test_energy import kit_cells

RACE = BENCHES / "race_cpsff_1.sp"
STANDIN = CASES / "standin_race.spice"
EXTRACTED = ROOT / "build" / "extracted" / "fp_cpsff_1.spice"
VDD = 1.2
CASE_OLD = {"rise_keep": 0, "rise_flip": 0, "fall_keep": 1}
BASE = dict(tcq_rise="200p", tcq_fall="200p", hold="150p", hold_flip="150p",
            kit_tcq_rise="300p", kit_tcq_fall="300p", qgain="1", qoff="0")

# the bisection leaves each figure up to one step (1000 ps / 2**9) below the change, and the
# stand-ins place the change within 1 ps
TOLERANCE_PS = 3


def deck_body(changes=()):
    text = RACE.read_text().split("\n", 1)[1]
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in the deck once"
        text = text.replace(old, new)
    return text


def run_standins(folder, changes=(), **params):
    values = dict(vdd=VDD, **{**BASE, **params})
    return run_deck(folder, RACE, STANDIN, values, models=False, body=deck_body(changes))


def assert_failed(output, name):
    with pytest.raises(BenchError):
        figure(output, name)
    assert re.search(rf"^{name} = failed$", output, re.M)


# figures of behavioural stand-ins against tcq less hold

@pytest.mark.parametrize("delays, self_ps, kit_ps", [
    (dict(tcq_rise="200p", tcq_fall="260p", kit_tcq_rise="300p", kit_tcq_fall="240p"), 50, 90),
    (dict(tcq_rise="260p", tcq_fall="200p", kit_tcq_rise="240p", kit_tcq_fall="300p"), 50, 90),
])
def test_figure_is_the_lesser_direction_less_hold(tmp_path, delays, self_ps, kit_ps):
    output = run_standins(tmp_path, **delays)
    assert figure(output, "self_ps") == pytest.approx(self_ps, abs=TOLERANCE_PS)
    assert figure(output, "kit_ps") == pytest.approx(kit_ps, abs=TOLERANCE_PS)


@pytest.mark.parametrize("holds", [dict(hold="150p", hold_flip="180p"), dict(hold="180p", hold_flip="150p")])
def test_figure_takes_the_longer_hold_of_a_kept_and_a_flipped_receiver(tmp_path, holds):
    output = run_standins(tmp_path, **holds)
    assert figure(output, "self_ps") == pytest.approx(200 - 180, abs=TOLERANCE_PS)
    assert figure(output, "kit_ps") == pytest.approx(300 - 180, abs=TOLERANCE_PS)


@pytest.mark.parametrize("params, self_ps, kit_ps", [
    (dict(hold="190p", hold_flip="190p", kit_tcq_rise="180p", kit_tcq_fall="180p"), 10, -10),
    (dict(hold="210p", hold_flip="210p", kit_tcq_rise="220p", kit_tcq_fall="220p"), -10, 10),
])
def test_figures_just_either_side_of_zero_keep_their_sign(tmp_path, params, self_ps, kit_ps):
    output = run_standins(tmp_path, **params)
    got = {name: figure(output, name) for name in ("self_ps", "kit_ps")}
    assert got["self_ps"] == pytest.approx(self_ps, abs=TOLERANCE_PS)
    assert got["kit_ps"] == pytest.approx(kit_ps, abs=TOLERANCE_PS)
    assert (got["self_ps"] > 0) == (self_ps > 0)
    assert (got["kit_ps"] > 0) == (kit_ps > 0)


# a search that finds no change, or reads nothing, prints no figure

def test_no_change_inside_the_bracket_fails(tmp_path):
    # self reads -700 ps, below the bracket, and kit 500 ps, above it
    output = run_standins(tmp_path, hold="900p", hold_flip="900p", kit_tcq_rise="1.4n", kit_tcq_fall="1.4n")
    assert_failed(output, "self_ps")
    assert_failed(output, "kit_ps")


@pytest.mark.parametrize("qoff", ["0", "1"])
def test_a_stuck_output_fails(tmp_path, qoff):
    output = run_standins(tmp_path, qgain="0", qoff=qoff)
    assert_failed(output, "self_ps")
    assert_failed(output, "kit_ps")


def test_a_failed_measure_is_not_a_pass(tmp_path):
    # every watched time lies after the end of the run
    output = run_standins(tmp_path, [(".param tstop={edge2+high+watch+100p}", ".param tstop={edge2+high}")])
    assert_failed(output, "self_ps")
    assert_failed(output, "kit_ps")


# the extracted cell at tt 27 C: the bench's figures against runs at fixed skews

SWEEP = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam skew_self = {self_skew}
alterparam skew_kit = {kit_skew}
reset
run
wrdata {name}.dat {vectors}
quit
.endc

.end
"""


def receivers_kept(path):
    wave = read_waveform(path)
    kept = {}
    for driver in ("self", "kit"):
        kept[driver] = all(abs(wave[f"v(q_{driver}_{case})"][-1] / VDD - old) < 0.5
                           for case, old in CASE_OLD.items())
    return kept


def run_fixed_skews(folder, includes, name, self_skew, kit_skew):
    circuit = RACE.read_text().split("\n", 1)[1].split(".control", 1)[0]
    vectors = " ".join(f"v(q_{driver}_{case})" for driver in ("self", "kit") for case in CASE_OLD)
    control = SWEEP.format(self_skew=f"{self_skew}p", kit_skew=f"{kit_skew}p", name=name, vectors=vectors)
    body = "".join(f".include {path}\n" for path in includes) + circuit + control
    run_deck(folder / name, RACE, EXTRACTED, dict(vdd=VDD), body=body)
    return receivers_kept(folder / name / f"{name}.dat")


def test_extracted_figures_lie_between_a_kept_and_a_lost_skew(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing (make build/extracted/fp_cpsff_1.spice)"
    includes = [kit_cells(tmp_path / "kit", ("sg13g2_dfrbp_1",))]
    body = "".join(f".include {path}\n" for path in includes) + deck_body()
    output = run_deck(tmp_path / "bench", RACE, EXTRACTED, dict(vdd=VDD), body=body)
    self_ps, kit_ps = figure(output, "self_ps"), figure(output, "kit_ps")

    kept = run_fixed_skews(tmp_path, includes, "before", self_ps - 10, kit_ps - 10)
    lost = run_fixed_skews(tmp_path, includes, "after", self_ps + 10, kit_ps + 10)
    assert kept == {"self": True, "kit": True}
    assert lost == {"self": False, "kit": False}
