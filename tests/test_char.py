import logging
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from test_benches import CASES, KIT, ROOT, BenchError, figure, kit, ngspice, number, run_deck
from test_energy import QUIET, STANDIN_DFRBP, VDD, kit_cells, run_energy

sys.path.insert(0, str(ROOT / "tools"))
from liberty import (LibertyError, attribute, index, liberty_group, liberty_groups, library_group,
                     lookup_table, numbers)

CORNER = "tt_1p20V_27C"
EXTRACTED = ROOT / "build" / "extracted" / "fp_cpsff_1.spice"
LIBERTY = ROOT / "build" / "lib" / CORNER / f"finch_pulse_{CORNER}.lib"
CHARACTERISED = ROOT / "build" / "char" / CORNER / "fp_cpsff_1"
STANDIN = CASES / "char" / "standin_ramp.spice"
SETUP_TRIAL = CASES / "char" / "setup_trial.sp"
HOLD_TRIAL = CASES / "char" / "hold_trial.sp"
DATA_SLEW = 0.3e-9
CLOCK_SLEW = 0.1e-9
LOAD = 0.01e-12

log = logging.getLogger(__name__)


def build_folder():
    given = os.environ.get("FP_BUILD_DIR")
    return Path(given) if given else ROOT / "build" / "cmake"


def built(path, step):
    if not path.is_file():
        pytest.fail(f"{path} is missing: {step}")
    return path


def fpchar():
    return built(build_folder() / "src" / "char" / "fpchar",
                 f"build the fpchar target into {build_folder()} (make tools) or set FP_BUILD_DIR")


def extracted():
    return built(EXTRACTED, "extract the cell first (make char)")


# liberty reading

def liberty_text():
    return built(LIBERTY, "run the characterisation and write the Liberty (make char liberty)").read_text()


def library_and_cell(text):
    library = library_group(text)
    return library, liberty_group(library, r"cell\s*\(\s*fp_cpsff_1\s*\)")


def constraint(text, timing_type, edge, data_slew, clock_slew):
    """One entry of a D pin constraint table, in seconds."""
    library, cell = library_and_cell(text)
    pin = liberty_group(cell, r"pin\s*\(\s*D\s*\)")
    timings = [body for body in liberty_groups(pin, r"timing\s*\(\s*\)")
               if attribute(body, "timing_type") == timing_type]
    if len(timings) != 1:
        raise BenchError(f"{len(timings)} {timing_type} groups on pin D")
    timing = timings[0]
    if attribute(timing, "related_pin") != "CLK":
        raise BenchError(f"{timing_type} is not related to CLK")
    variables, data, clock, rows = lookup_table(library, timing, f"{edge}_constraint")
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise BenchError(f"{timing_type} {edge} does not index data slew, then clock slew")
    row = [k for k, value in enumerate(data) if abs(value - data_slew * 1e9) < 1e-6]
    column = [k for k, value in enumerate(clock) if abs(value - clock_slew * 1e9) < 1e-6]
    if len(row) != 1 or len(column) != 1:
        raise BenchError(f"{timing_type} {edge} has no entry at data {data_slew}, clock {clock_slew}")
    return rows[row[0]][column[0]] * 1e-9


SMALL_LIBERTY = r"""library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (fp_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.2");
  }
  cell (fp_cpsff_1) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( "5, 6", "7, 8" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
    }
  }
}
"""


def test_liberty_reader_takes_rows_by_data_slew():
    assert constraint(SMALL_LIBERTY, "setup_rising", "rise", 0.3e-9, 0.1e-9) == pytest.approx(3e-9)
    assert constraint(SMALL_LIBERTY, "setup_rising", "rise", 0.1e-9, 0.2e-9) == pytest.approx(2e-9)
    assert constraint(SMALL_LIBERTY, "hold_rising", "rise", 0.3e-9, 0.2e-9) == pytest.approx(8e-9)


@pytest.mark.parametrize("change, data_slew, edge", [
    (None, 0.2e-9, "rise"),
    (None, 0.1e-9, "fall"),
    (('"1, 2"', '"1, x"'), 0.1e-9, "rise"),
    (('"3, 4" ', '"3, 4", 9 '), 0.1e-9, "rise"),
    (('"1ns"', '"1ps"'), 0.1e-9, "rise"),
    (("constrained_pin_transition", "related_pin_transition"), 0.1e-9, "rise"),
    (("  }\n}\n", "  }\n"), 0.1e-9, "rise"),
], ids=["off_index", "no_table", "garbled", "stray_value", "unit", "template", "unclosed"])
def test_liberty_reader_refuses(change, data_slew, edge):
    text = SMALL_LIBERTY
    if change:
        assert text.count(change[0]) >= 1
        text = text.replace(*change)
    with pytest.raises((BenchError, LibertyError)):
        constraint(text, "setup_rising", edge, data_slew, 0.1e-9)


# characteriser decks, each run in one ngspice with one analysis per parameter set

def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def run_trials(folder, deck, trials):
    write_spiceinit(folder)
    commands = []
    for count, params in enumerate(trials):
        commands += [f"alterparam {name}={value!r}" for name, value in params.items()]
        commands += ["reset", "run", f"echo trial_done {count}"]
    commands.append("quit")
    result = subprocess.run([ngspice(), "-p", deck.name], cwd=folder, input="\n".join(commands) + "\n",
                            capture_output=True, text=True, timeout=300, env=dict(os.environ, PDK=KIT))
    tally = os.environ.get("FP_NGSPICE_TALLY")
    if tally:
        with open(tally, "a") as handle:
            handle.write("".join(f"{folder}\n" for _ in trials))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    refused = re.findall(r"parameter '(\w+)' not found", result.stdout + result.stderr)
    if refused:
        raise BenchError(f"{deck.name} has no parameter {', '.join(refused)}")
    parts = re.split(r"^trial_done \d+$", result.stdout, flags=re.M)
    if len(parts) != len(trials) + 1:
        raise BenchError(f"{deck.name}: {len(parts) - 1} of {len(trials)} runs finished")
    return parts[:-1]


def write_deck(folder, kind, netlist):
    kit()
    result = subprocess.run([str(fpchar()), "fp_cpsff_1", "--netlist", str(netlist), "--corners", "tt",
                             "--deck", kind, "--out", str(folder)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return built(folder / f"{kind}.sp", f"fpchar --deck {kind} wrote no deck")


def append_before_end(deck, lines):
    text = deck.read_text().split("\n")
    ends = [k for k, line in enumerate(text) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise BenchError(f"{deck} holds {len(ends)} .end lines")
    deck.write_text("\n".join(text[:ends[0]] + lines + text[ends[0]:]))


def slew_lines(name, pin, edge):
    first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    return [f".meas tran {name}_first when v({pin})={first * VDD:.4f} {edge}=1",
            f".meas tran {name}_second when v({pin})={second * VDD:.4f} {edge}=1",
            f".meas tran {name}_slew param='{name}_second-{name}_first'"]


@pytest.mark.parametrize("kind, ramps, trials", [
    ("setup_rise", [("clk_rise", "CLK", "rise", "cslew"), ("d_rise", "D", "rise", "dslew")],
     [dict(cslew=18.6e-12, dslew=1.263e-9), dict(cslew=0.3e-9, dslew=50e-12)]),
    ("width_high", [("clk_rise", "CLK", "rise", "cslew"), ("clk_fall", "CLK", "fall", "cslew")],
     [dict(cslew=18.6e-12), dict(cslew=0.3e-9)]),
], ids=["setup_rise", "width_high"])
def test_deck_ramps_have_the_slew_asked_for(tmp_path, kind, ramps, trials):
    deck = write_deck(tmp_path, kind, STANDIN)
    append_before_end(deck, [line for name, pin, edge, _ in ramps for line in slew_lines(name, pin, edge)])
    for params, output in zip(trials, run_trials(tmp_path, deck, trials)):
        for name, _, _, slew in ramps:
            log.info("%s %s: %.2f ps for %s=%.2f ps", kind, name, figure(output, f"{name}_slew") * 1e12,
                     slew, params[slew] * 1e12)
            assert figure(output, f"{name}_slew") == pytest.approx(params[slew], rel=0.005), (kind, name, params)


def test_setup_trial_barely_moves_with_a_finer_time_step(tmp_path):
    setup = constraint(liberty_text(), "setup_rising", "rise", DATA_SLEW, CLOCK_SLEW)
    text = built(CHARACTERISED / "setup_rise.sp", "run the characterisation (make char)").read_text()
    lines = [line for line in text.splitlines() if line.lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0].split()) != 5:
        raise BenchError(f"setup_rise.sp has no single .tran line with a largest step: {lines}")
    fields = lines[0].split()
    assert number(fields[4]) > 1e-12, f"the deck's largest step is already {fields[4]}"
    assert text.count(lines[0]) == 1
    fine = " ".join(fields[:4] + ["1p"])

    # offset is D minus CLK, so a setup time is a negative offset
    params = dict(cslew=CLOCK_SLEW, dslew=DATA_SLEW, offset=-setup, load=LOAD)
    delays = {}
    for name, tran in ((fields[4], lines[0]), ("1p", fine)):
        folder = tmp_path / name
        folder.mkdir()
        deck = folder / "setup_rise.sp"
        deck.write_text(text.replace(lines[0], tran))
        output = run_trials(folder, deck, [params])[0]
        assert figure(output, "q_late") > VDD / 2, f"no capture at a {name} step"
        delays[name] = figure(output, "tq") - figure(output, "tclk")
    log.info("setup trial at %.2f ps: clk to q %.3f ps at a %s step, %.3f ps at 1p", setup * 1e12,
             delays[fields[4]] * 1e12, fields[4], delays["1p"] * 1e12)
    assert delays[fields[4]] == pytest.approx(delays["1p"], abs=1e-12), delays


# a second simulation of the setup and hold rules, swept at fixed steps around the Liberty value

def measured(output, name):
    """A measured value, or None where ngspice reports that the measurement found no crossing."""
    if re.search(rf"^\s*\.meas\w*\s+tran\s+{name}\s.*\bfailed!\s*$", output, re.M | re.I):
        if re.search(rf"^\s*{name}\s*=", output, re.M):
            raise BenchError(f"{name} both failed and printed")
        return None
    return figure(output, name)


def trial_params(**offset):
    return dict(vdd=VDD, cslew=CLOCK_SLEW, dslew=DATA_SLEW, load=LOAD, **offset)


def clock_to_q(output):
    tq = measured(output, "tq")
    return None if tq is None else tq - figure(output, "tclk")


def setup_trial(folder, setup):
    output = run_deck(folder, SETUP_TRIAL, extracted(), trial_params(setup=setup))
    return clock_to_q(output), figure(output, "q_late") > VDD / 2


def hold_trial(folder, hold):
    output = run_deck(folder, HOLD_TRIAL, extracted(), trial_params(hold=hold))
    settled = all(abs(figure(output, f"sb{k}") - figure(output, f"s{k}")) >= VDD / 2 and figure(output, f"x{k}") >= 0.9 * VDD
                  for k in (1, 2))
    if not settled:
        raise BenchError(f"the latch has not settled where Q is judged, {hold * 1e12:.2f} ps after the edge")
    return clock_to_q(output), figure(output, "q_kept") < VDD / 2, figure(output, "q_far") < VDD / 2


def setup_rule(folder):
    reference, stored = setup_trial(folder / "reference", 0.9e-9)
    assert stored and reference is not None, "no capture with D settled 0.9 ns before the edge"

    def passes(folder, setup):
        delay, stored = setup_trial(folder, setup)
        return stored and delay is not None and delay <= 1.1 * reference
    return passes


def hold_rule(folder):
    reference, kept, _ = hold_trial(folder / "reference", 1.2e-9)
    assert kept and reference is not None, "no capture with D moved 1.2 ns after the edge"

    def passes(folder, hold):
        delay, kept, quiet = hold_trial(folder, hold)
        return kept and quiet and delay is not None and delay <= 1.1 * reference
    return passes


def change_point(passes, folder, centre, step=1e-12, reach=8):
    """Walks from centre at fixed steps to the first change of outcome; passing grows with the offset."""
    outcomes = {}

    def at(k):
        if k not in outcomes:
            outcomes[k] = passes(folder / f"step_{k:+d}", centre + k * step)
        return outcomes[k]

    direction = -1 if at(0) else 1
    for k in range(direction, direction * (reach + 1), direction):
        if at(k) != at(k - direction):
            return centre + (k - direction / 2) * step, outcomes
    raise AssertionError(f"no change within {reach * step * 1e12:.0f} ps of {centre * 1e12:.2f} ps: "
                         + ", ".join(f"{(centre + k * step) * 1e12:.2f} ps {'passes' if ok else 'fails'}"
                                     for k, ok in sorted(outcomes.items())))


@pytest.mark.parametrize("timing_type, rule", [("setup_rising", setup_rule), ("hold_rising", hold_rule)],
                         ids=["setup_rise", "hold_rise"])
def test_constraint_matches_a_direct_sweep(tmp_path, timing_type, rule):
    value = constraint(liberty_text(), timing_type, "rise", DATA_SLEW, CLOCK_SLEW)
    found, outcomes = change_point(rule(tmp_path), tmp_path, value)
    log.info("%s rise: Liberty %.2f ps, sweep changes at %.2f ps (%s)", timing_type, value * 1e12, found * 1e12,
             ", ".join(f"{k:+d} {'pass' if ok else 'fail'}" for k, ok in sorted(outcomes.items())))
    assert value == pytest.approx(found, abs=5e-12), (value, found)

    # a hold entry is one at which the cell keeps its value
    if timing_type == "hold_rising":
        assert outcomes[0], f"the cell fails at the listed hold, {value * 1e12:.2f} ps"


# clock pin capacitance against the clock share of the energy bench

@pytest.fixture(scope="module")
def energy_bench(tmp_path_factory):
    # the kit flip-flop is the behavioural stand-in, since only the cell's clock share is read
    folder = tmp_path_factory.mktemp("energy")
    includes = [kit_cells(folder / "kit", ("sg13g2_buf_2", "sg13g2_inv_1")), STANDIN_DFRBP]
    return run_energy(folder, extracted(), includes, True, {**QUIET, "kl": "20u", "kh": "30u"})


@pytest.mark.slow
def test_clock_pin_capacitance_matches_the_clock_share_of_the_energy_bench(energy_bench):
    _, cell = library_and_cell(liberty_text())
    pin = liberty_group(cell, r"pin\s*\(\s*CLK\s*\)")
    rise, fall = (numbers(attribute(pin, name), name)[0] for name in ("rise_capacitance", "fall_capacitance"))
    capacitance = (rise + fall) / 2
    charged = capacitance * 1e-12 * VDD ** 2 * 1e15
    share = figure(energy_bench, "cell_clk_fj")
    log.info("clk: %.4f fF gives %.3f fJ a cycle, bench clock share %.3f fJ", capacitance * 1e3, charged, share)

    # the share also holds the energy the loaded sg13g2_buf_2 spends on itself, about 11% of the
    # pin charge, and the Liberty leaves out the pin charge that flows after its 100 ps window
    # (about 5%), so the two differ by some 17%
    assert charged == pytest.approx(share, rel=0.2)


# the least clock period against a second simulation just above and just below it

PERIOD_TRIAL = CASES / "char" / "period_trial.sp"
PERIOD_CLOCK_SLEW = 0.1e-9


def clock_period(text):
    _, cell = library_and_cell(text)
    return float(attribute(liberty_group(cell, r"pin\s*\(\s*CLK\s*\)"), "min_period")) * 1e-9


def period_trial(folder, period):
    output = run_deck(folder, PERIOD_TRIAL, extracted(),
                      dict(vdd=VDD, cslew=PERIOD_CLOCK_SLEW, load=LOAD, period=period))
    delays = [measured(output, f"d{k}") for k in range(1, 5)]
    stored = [figure(output, f"q{k}") for k in range(1, 5)]
    right = all((value > VDD / 2) == (k % 2 == 0) for k, value in enumerate(stored))
    return delays, right


def test_min_period_lies_between_a_passing_and_a_failing_clock(tmp_path):
    period = clock_period(liberty_text())
    reference, right = period_trial(tmp_path / "reference", 2.5e-9)
    assert right and None not in reference, "the alternating data is not stored at a 2.5 ns period"

    def passes(name, trial_period):
        delays, right = period_trial(tmp_path / name, trial_period)
        ok = right and None not in delays and all(d <= 1.1 * r for d, r in zip(delays, reference))
        log.info("period %.1f ps: %s, delays %s", trial_period * 1e12, "passes" if ok else "fails",
                 ", ".join("failed" if d is None else f"{d * 1e12:.1f}" for d in delays))
        return ok

    assert passes("above", 1.03 * period), f"fails 3% above min_period {period * 1e12:.1f} ps"
    assert not passes("below", 0.97 * period), f"passes 3% below min_period {period * 1e12:.1f} ps"


# the clock axis ends at the CLK max_transition that the cell's description gives

def test_clock_index_ends_at_the_max_transition_of_the_description():
    with open(ROOT / "char" / "library.toml", "rb") as handle:
        entry = tomllib.load(handle)["cell"]["fp_cpsff_1"]
    library, cell = library_and_cell(liberty_text())
    clock_index = index(liberty_group(library, r"lu_table_template\s*\(\s*fp_delay\s*\)"), "index_1")
    transition = float(attribute(liberty_group(cell, r"pin\s*\(\s*CLK\s*\)"), "max_transition"))
    assert clock_index == pytest.approx(entry["clock_slews"])
    assert transition == pytest.approx(clock_index[-1]) == pytest.approx(0.3)


# the drive check against the cell with its output nMOS at half width

DESCRIPTION = ROOT / "char" / "library.toml"
DRIVE = ROOT / "tools" / "drive.py"


def half_output_nmos(text):
    """The extracted netlist with XON, the nMOS that pulls Q low, at half its width."""
    # extraction renames the devices and may write drain and source either way round, so XON is
    # the one nMOS with gate sb between Q and VSS
    lines = text.split("\n")
    found = []
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0][0].upper() == "X" and fields[5].endswith("nmos") \
                and fields[2].lower() == "sb" and {fields[1].lower(), fields[3].lower()} == {"q", "vss"}:
            found.append(k)
    if len(found) != 1:
        raise BenchError(f"{len(found)} nMOS devices with gate sb between Q and VSS")
    widths = re.findall(r"(?<=\sw=)(\S+)", lines[found[0]])
    if len(widths) != 1:
        raise BenchError(f"no single width on {lines[found[0]]!r}")

    # the drain and source figures stay as extracted, far below the 0.3 pF load
    lines[found[0]] = re.sub(r"(?<=\sw=)\S+", f"{number(widths[0]) / 2 * 1e6:g}u", lines[found[0]])
    return "\n".join(lines)


def delay_transitions(log_text):
    """Q rise and fall transitions in ns at each clock slew (ns) and load (pF) of a delay log."""
    points = {}
    chunks = re.split(r"^fp_mark \d+$", log_text, flags=re.M)[1:]

    # the last mark closes the log
    if chunks and "alterparam" not in chunks[-1] and "q20_rise" not in chunks[-1]:
        chunks.pop()
    for chunk in chunks:
        params = {name: [float(value) for value in re.findall(rf"alterparam {name}=(\S+)", chunk)]
                  for name in ("cslew", "load")}
        if any(len(values) != 1 for values in params.values()):
            raise BenchError(f"a delay run without a single clock slew and load: {params}")
        key = (round(params["cslew"][0] * 1e9, 6), round(params["load"][0] * 1e12, 6))
        if key in points:
            raise BenchError(f"clock slew {key[0]} ns and load {key[1]} pF run twice")
        points[key] = {"rise": (figure(chunk, "q80_rise") - figure(chunk, "q20_rise")) * 1e9,
                       "fall": (figure(chunk, "q20_fall") - figure(chunk, "q80_fall")) * 1e9}
    return points


def with_transitions(text, points):
    """The library text with the Q transition tables of fp_cpsff_1 replaced by the measured points."""
    library, cell = library_and_cell(text)
    timing = liberty_group(liberty_group(cell, r"pin\s*\(\s*Q\s*\)"), r"timing\s*\(\s*\)")
    for edge in ("rise", "fall"):
        variables, slews, loads, _ = lookup_table(library, timing, f"{edge}_transition")
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise BenchError(f"{edge}_transition does not index clock slew, then load")
        if set(points) != {(round(slew, 6), round(load, 6)) for slew in slews for load in loads}:
            raise BenchError(f"the measured points are not the grid of {edge}_transition")
        rows = ", \\\n".join('            "' + ", ".join(f"{points[round(slew, 6), round(load, 6)][edge]:.6g}"
                                                          for load in loads) + '"' for slew in slews)
        pattern = rf"({edge}_transition\s*\(\s*\w+\s*\)\s*\{{\s*values\s*\().*?\)\s*;"
        text, count = re.subn(pattern, lambda match: f"{match.group(1)} \\\n{rows} \\\n          );", text,
                              flags=re.S)
        if count != 1:
            raise BenchError(f"{edge}_transition found {count} times")
    return text


def half_width_check(folder, corner):
    """Characterises the delay of the half-width cell at one corner and runs the drive check on it."""
    with open(DESCRIPTION, "rb") as handle:
        corner_folder = tomllib.load(handle)["corner"][corner]["folder"]
    netlist = folder / "fp_cpsff_1_half_on.spice"
    netlist.write_text(half_output_nmos(extracted().read_text()))
    result = subprocess.run([str(fpchar()), "fp_cpsff_1", "--netlist", str(netlist), "--description", str(DESCRIPTION),
                             "--corners", corner, "--only", "delay", "--out", str(folder / "char")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    counted = re.search(rf"^{corner} delay: (\d+) runs", result.stdout, re.M)
    if not counted:
        raise BenchError(f"fpchar printed no count of delay runs: {result.stdout}")
    runs = int(counted.group(1))
    tally = os.environ.get("FP_NGSPICE_TALLY")
    if tally:
        with open(tally, "a") as handle:
            handle.write(f"{folder}\n" * runs)
    log.info("%s", result.stdout.strip())

    points = delay_transitions((folder / "char" / corner_folder / "fp_cpsff_1" / "delay.log").read_text())
    committed = ROOT / "lib" / corner_folder / f"finch_pulse_{corner_folder}.lib"
    liberty = folder / committed.name
    liberty.write_text(with_transitions(committed.read_text(), points))
    return subprocess.run([sys.executable, str(DRIVE), str(liberty)], capture_output=True, text=True, timeout=120)


def test_transitions_read_from_the_delay_log_give_back_the_written_tables():
    text = liberty_text()
    points = delay_transitions(built(CHARACTERISED / "delay.log", "run the characterisation (make char)").read_text())
    assert re.sub(r"\s+", "", with_transitions(text, points)) == re.sub(r"\s+", "", text)


@pytest.mark.slow
def test_drive_check_fails_the_cell_with_its_output_nmos_at_half_width(tmp_path):
    result = half_width_check(tmp_path, "tt")
    log.info("%s", result.stdout)
    rows = {line.split()[3]: line.split() for line in result.stdout.splitlines() if line.startswith("fp_cpsff_1 ")}
    assert result.returncode == 1, result.stdout + result.stderr
    assert rows["fall"][-1] == "FAIL" and float(rows["fall"][-2]) > 1.5, result.stdout
    assert rows["rise"][-1] == "pass", result.stdout


if __name__ == "__main__":
    import tempfile
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    with tempfile.TemporaryDirectory() as scratch:
        print(half_width_check(Path(scratch), sys.argv[1]).stdout, end="")
