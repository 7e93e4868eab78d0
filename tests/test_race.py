import re

import pytest

from test_benches import BENCHES, CASES, ROOT, BenchError, figure, read_waveform, run_deck
from test_energy import kit_cells

RACE = BENCHES / "race_cpsff_1.sp"
STANDIN = CASES / "standin_race.spice"
EXTRACTED = ROOT / "build" / "extracted" / "fp_cpsff_1.spice"
VDD = 1.2
CASE_OLD = {"keep": 0, "flip": 0}
BASE = dict(tcq_rise="200p", tcq_fall="200p", hold="150p", hold_flip="150p",
            kit_tcq_rise="300p", kit_tcq_fall="300p", qgain="1", qoff="0", settle="1")

# the search stops one step of (high - low)/512, 1.95 ps, below the change, and the stand-ins
# place the change within 1 ps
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


def figures(output):
    return {name: figure(output, name) for name in ("self_ps", "kit_ps")}


def assert_failed(output, name):
    with pytest.raises(BenchError):
        figure(output, name)
    assert re.search(rf"^{name} = failed$", output, re.M)


def race_runs(output):
    found = re.findall(r"^race runs: (\d+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return int(found[0])


# figures of behavioural stand-ins against tcq less hold

@pytest.mark.parametrize("delays, self_ps, kit_ps", [
    (dict(tcq_rise="200p", tcq_fall="260p", kit_tcq_rise="300p", kit_tcq_fall="240p"), 50, 150),
    (dict(tcq_rise="260p", tcq_fall="200p", kit_tcq_rise="240p", kit_tcq_fall="300p"), 110, 90),
])
def test_figure_is_the_rising_clk_to_q_less_hold(tmp_path, delays, self_ps, kit_ps):
    got = figures(run_standins(tmp_path, **delays))
    assert got["self_ps"] == pytest.approx(self_ps, abs=TOLERANCE_PS)
    assert got["kit_ps"] == pytest.approx(kit_ps, abs=TOLERANCE_PS)


@pytest.mark.parametrize("holds", [dict(hold="150p", hold_flip="180p"), dict(hold="180p", hold_flip="150p")])
def test_figure_takes_the_longer_hold_of_a_kept_and_a_flipped_receiver(tmp_path, holds):
    got = figures(run_standins(tmp_path, **holds))
    assert got["self_ps"] == pytest.approx(200 - 180, abs=TOLERANCE_PS)
    assert got["kit_ps"] == pytest.approx(300 - 180, abs=TOLERANCE_PS)


@pytest.mark.parametrize("params, self_ps, kit_ps", [
    (dict(hold="190p", hold_flip="190p", kit_tcq_rise="180p", kit_tcq_fall="180p"), 10, -10),
    (dict(hold="210p", hold_flip="210p", kit_tcq_rise="220p", kit_tcq_fall="220p"), -10, 10),
])
def test_figures_just_either_side_of_zero_keep_their_sign(tmp_path, params, self_ps, kit_ps):
    got = figures(run_standins(tmp_path, **params))
    assert got["self_ps"] == pytest.approx(self_ps, abs=TOLERANCE_PS)
    assert got["kit_ps"] == pytest.approx(kit_ps, abs=TOLERANCE_PS)
    assert (got["self_ps"] > 0) == (self_ps > 0)
    assert (got["kit_ps"] > 0) == (kit_ps > 0)


# the bracket runs from -450 to +400 ps; a change 10 ps inside either end is found, 10 ps
# outside it is not

@pytest.mark.parametrize("params, expected", [
    (dict(tcq_rise="10p", kit_tcq_rise="10p", hold="450p"), -440),
    (dict(tcq_rise="540p", kit_tcq_rise="540p"), 390),
])
def test_a_change_just_inside_each_end_of_the_bracket_is_found(tmp_path, params, expected):
    got = figures(run_standins(tmp_path, **params))
    assert got["self_ps"] == pytest.approx(expected, abs=TOLERANCE_PS)
    assert got["kit_ps"] == pytest.approx(expected, abs=TOLERANCE_PS)


@pytest.mark.parametrize("params", [
    dict(tcq_rise="10p", kit_tcq_rise="10p", hold="470p"),
    dict(tcq_rise="560p", kit_tcq_rise="560p"),
])
def test_no_change_inside_the_bracket_fails(tmp_path, params):
    output = run_standins(tmp_path, **params)
    assert_failed(output, "self_ps")
    assert_failed(output, "kit_ps")


# a search that reads nothing, or reads a receiver that was not prepared, prints no figure

@pytest.mark.parametrize("qoff", ["0", "1"])
def test_a_stuck_output_fails(tmp_path, qoff):
    output = run_standins(tmp_path, qgain="0", qoff=qoff)
    assert_failed(output, "self_ps")
    assert_failed(output, "kit_ps")


def test_a_run_that_ends_before_the_race_is_not_a_pass(tmp_path):
    output = run_standins(tmp_path, [(".param tstop={edge2+high+watch+20p}", ".param tstop={check+100p}")])
    assert_failed(output, "self_ps")
    assert_failed(output, "kit_ps")


def test_a_driver_left_at_0_before_prep_fails(tmp_path):
    # without its .ic the kit's flip driver holds 0, so its flip receiver takes 0 at prep
    output = run_standins(tmp_path, [(" v(xdrive_kit_flip.net5)={vdd}", "")])
    assert_failed(output, "kit_ps")
    assert figure(output, "self_ps") == pytest.approx(50, abs=TOLERANCE_PS)


def test_a_receiver_that_never_settles_is_read_after_watch(tmp_path):
    # with X held low the bench waits for watch after each race edge, and reads the same
    settled = run_standins(tmp_path / "settled", hold="170p", hold_flip="160p")
    waited = run_standins(tmp_path / "waited", hold="170p", hold_flip="160p", settle="0")
    assert figures(waited) == figures(settled)
    assert race_runs(waited) == race_runs(settled)


# the extracted cell at tt 27 C: the bench's figures against runs at fixed skews

FIXED = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
let supply = vdd
let td = edge2 + {self_skew} - ramp/2
alter @vrace_self[pulse] = [ 0 $&supply $&td $&ramp $&ramp 100n 200n ]
let td = edge2 + {kit_skew} - ramp/2
alter @vrace_kit[pulse] = [ 0 $&supply $&td $&ramp $&ramp 100n 200n ]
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
        moved = all(wave[f"v(m_{driver}_{case})"][-1] > VDD / 2 for case in CASE_OLD)
        held = all(abs(wave[f"v(q_{driver}_{case})"][-1] / VDD - old) < 0.5 for case, old in CASE_OLD.items())
        assert moved, f"{driver} drivers did not move in {path}"
        kept[driver] = held
    return kept


def run_fixed_skews(folder, includes, name, self_skew, kit_skew):
    circuit = RACE.read_text().split("\n", 1)[1].split(".control", 1)[0]
    vectors = " ".join(f"v({kind}_{driver}_{case})" for kind in ("m", "q")
                       for driver in ("self", "kit") for case in CASE_OLD)
    control = FIXED.format(self_skew=f"{self_skew}p", kit_skew=f"{kit_skew}p", name=name, vectors=vectors)
    body = "".join(f".include {path}\n" for path in includes) + circuit + control
    run_deck(folder / name, RACE, EXTRACTED, dict(vdd=VDD), body=body)
    return receivers_kept(folder / name / f"{name}.dat")


def test_extracted_figures_lie_between_a_kept_and_a_lost_skew(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing (make build/extracted/fp_cpsff_1.spice)"
    includes = [kit_cells(tmp_path / "kit", ("sg13g2_dfrbp_1",))]
    body = "".join(f".include {path}\n" for path in includes) + deck_body()
    output = run_deck(tmp_path / "bench", RACE, EXTRACTED, dict(vdd=VDD), body=body)
    got = figures(output)

    kept = run_fixed_skews(tmp_path, includes, "before", got["self_ps"] - 10, got["kit_ps"] - 10)
    lost = run_fixed_skews(tmp_path, includes, "after", got["self_ps"] + 10, got["kit_ps"] + 10)
    assert kept == {"self": True, "kit": True}
    assert lost == {"self": False, "kit": False}
