#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from liberty import (LibertyError, attribute, liberty_group, liberty_groups, library_group,  # noqa: E402
                     lookup_table, numbers)

BODY = ROOT / "benches" / "hold_cpsff_1.sp"
DESCRIPTION = ROOT / "char" / "library.toml"
CELL = "fp_cpsff_1"
LOAD = 0.01e-12
EDGES = {"rise": 1, "fall": 0}
SLOW_D = ("rise", 1.263, 0.3)
FAILED = 100.0
SECONDS_PER_TRIAL = 60

# crossings that may be absent: the trial judges a Q that never switched at edge 1
CROSSINGS = ("q_first", "q_last", "q_cross2")
MEASURES = ("supply", "t_edge1", "t_judge1", "t_edge2", "t_judge2", *CROSSINGS,
            "q_judge1", "s_judge1", "sb_judge1", "x_judge1",
            "q_high2", "q_low2", "s_judge2", "sb_judge2", "x_judge2")

TROUBLE = re.compile(r"^\s*(?!error: measure)(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|tmax is now set|no such command|undefined parameter|"
                     r"parameter '\w+' not found|unable to open|could not find|can't find|"
                     r"^\s*warning\s*(:|from checkvalid).*(source|pwl|step|non-existent|limit)", re.I | re.M)


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def real(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


# corner and index points of the characteriser's description

def description_of(corner, vdd, temp):
    try:
        with open(DESCRIPTION, "rb") as handle:
            description = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{DESCRIPTION}: {error}") from None
    found = description.get("corner", {}).get(corner)
    if found is None:
        raise BenchError(f"corner {corner} has no Liberty: char/library.toml has no [corner.{corner}]")
    if not found.get("folder"):
        raise BenchError(f"[corner.{corner}] of char/library.toml names no folder")
    for key, value in (("vdd", vdd), ("temp", temp)):
        if abs(real(found.get(key), f"[corner.{corner}] {key}") - value) > 1e-6:
            raise BenchError(f"[corner.{corner}] of char/library.toml has {key} {found.get(key)}, and the corner has {value:g}")
    cell = description.get("cell", {}).get(CELL)
    if cell is None:
        raise BenchError(f"char/library.toml has no [cell.{CELL}]")
    axes = []
    for key in ("constraint_data_slews", "constraint_clock_slews"):
        values = cell.get(key, description.get("index", {}).get(key))
        if not values:
            raise BenchError(f"char/library.toml gives {CELL} no {key}")
        axes.append([real(value, key) for value in values])
    return found.get("folder"), axes


# hold entries of the Liberty

def value_of(library, name, path):
    value = numbers(attribute(library, name), f"{name} of {path.name}")
    if len(value) != 1:
        raise BenchError(f"{path.name} gives {name} as {len(value)} numbers")
    return real(value[0], f"{name} of {path.name}")


def hold_entries(path, vdd, temp, data_slews, clock_slews):
    """(edge, D slew, CLK slew, hold) in ns for every entry of both hold_rising tables."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    library = library_group(path.read_text(errors="replace"))
    for name, wanted in (("nom_voltage", vdd), ("nom_temperature", temp)):
        if abs((stated := value_of(library, name, path)) - wanted) > 1e-6:
            raise BenchError(f"{path.name} states {name} {stated:g}, and the corner has {wanted:g}")
    cell = liberty_group(library, rf"cell\s*\(\s*{CELL}\s*\)")
    pin = liberty_group(cell, r"pin\s*\(\s*D\s*\)")
    timings = [body for body in liberty_groups(pin, r"timing\s*\(\s*\)") if attribute(body, "timing_type") == "hold_rising"]
    if len(timings) != 1:
        raise BenchError(f"{path.name}: {len(timings)} hold_rising groups on pin D of {CELL}")
    if attribute(timings[0], "related_pin") != "CLK":
        raise BenchError(f"{path.name}: hold_rising on pin D is not related to CLK")
    entries = []
    for edge in EDGES:
        variables, data, clock, rows = lookup_table(library, timings[0], f"{edge}_constraint")
        if variables != ("constrained_pin_transition", "related_pin_transition"):
            raise BenchError(f"{path.name}: hold_rising {edge}_constraint does not index D slew, then CLK slew")
        for axis, given, wanted in (("D", data, data_slews), ("CLK", clock, clock_slews)):
            if len(given) != len(wanted) or any(abs(a - b) > 1e-6 for a, b in zip(given, wanted)):
                raise BenchError(f"{path.name}: hold_rising {edge}_constraint has the {axis} slews {given}, "
                                 f"and the description {wanted}")
        for row, dslew in enumerate(data):
            for column, cslew in enumerate(clock):
                hold = real(rows[row][column], f"hold_rising {edge}_constraint at D {dslew:g} ns, CLK {cslew:g} ns")
                entries.append((edge, dslew, cslew, hold))
    return entries


# one ngspice process for every trial of the corner

def write_deck(folder, header, netlist):
    title, _, body = BODY.read_text().partition("\n")
    lines = [title, f'.include "{header}"']
    if not re.search(r"(?im)^\s*\.options?\b.*\bseed\s*=", Path(header).read_text(errors="replace")):
        lines.append(".option seed=1")
    lines.append(f'.include "{netlist}"')
    deck = folder / "hold_cpsff_1.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def run_trials(deck, trials):
    """The transcript of each trial, and the CPU seconds of ngspice."""
    program = shutil.which("ngspice")
    if not program:
        raise BenchError("ngspice is not on PATH")
    # line buffering keeps each message of ngspice with its own trial
    argv = [program, "-p", deck.name]
    if shutil.which("stdbuf"):
        argv = ["stdbuf", "-oL", "-eL", *argv]
    commands = ["set num_threads=1"]
    for count, params in enumerate(trials):
        commands += [f"alterparam {name}={value!r}" for name, value in params.items()]
        commands += ["reset", "run", f"echo trial_done {count}"]
    commands.append("quit")

    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(argv, cwd=deck.parent, input="\n".join(commands) + "\n", stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=SECONDS_PER_TRIAL * len(trials))
    except subprocess.TimeoutExpired as error:
        output = error.stdout or b""
        log.write_bytes(output if isinstance(output, bytes) else output.encode())
        raise BenchError(f"ngspice had not finished {len(trials)} trials after {SECONDS_PER_TRIAL * len(trials)} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    if trouble := TROUBLE.search(result.stdout):
        line = result.stdout[:trouble.end()].rpartition("\n")[2] + result.stdout[trouble.end():].partition("\n")[0]
        raise BenchError(f"ngspice: {line.strip()}; see {log}")
    parts = re.split(r"^trial_done \d+\s*$", result.stdout, flags=re.M)
    if len(parts) != len(trials) + 1:
        raise BenchError(f"{len(parts) - 1} of {len(trials)} trials finished; see {log}")
    return parts[:-1], seconds


def measured(part, temp, where):
    """{name: (value, time)} of the trial's measures; None for a crossing that was not found."""
    temperatures = {real(value, "temperature") for value in re.findall(r"Doing analysis at TEMP = (\S+)", part)}
    if len(temperatures) != 1 or abs(temperatures.pop() - temp) > 0.01:
        raise BenchError(f"{where}: the trial did not run one analysis at {temp:g} C")
    block = part.partition("Measurements for Transient Analysis")[2]
    if not block:
        raise BenchError(f"{where}: no measures were printed")
    values = {}
    for name in MEASURES:
        failed = re.search(rf"^\s*\.?meas\w*\s+tran\s+{name}\s.*\bfailed!|^\s*{name}\s*=\s*failed\s*$", block, re.M | re.I)
        found = re.findall(rf"^\s*{name}\s*=\s*(?!failed\s*$)(\S+)(?:\s+at\s*=\s*(\S+))?", block, re.M | re.I)
        if failed and not found and name in CROSSINGS:
            values[name] = None
        elif failed or len(found) != 1:
            raise BenchError(f"{where}: the measure {name} " + ("failed" if failed else f"was printed {len(found)} times"))
        else:
            value, time = found[0]
            values[name] = (real(value, f"{where}: {name}"), real(time, f"{where}: {name} time") if time else None)
    return values


# the figure of one trial: Q's distance from the stored rail, in % of VDD

def settled(values, point, vdd, rising):
    # S sits on the stored level, so a latch that parted the wrong way reads as negative
    apart = (values[f"s_judge{point}"][0] - values[f"sb_judge{point}"][0]) * (-1 if rising else 1)
    level = values[f"x_judge{point}"][0]
    if apart >= vdd / 2 and level >= 0.9 * vdd:
        return ""
    return (f"not settled at judge point {point} (S and SB {apart / vdd * 100:.1f}% of VDD apart towards the stored "
            f"value, X at {level / vdd * 100:.1f}%)")


def judge(values, rising):
    """(figure, edge 1, edge 2, remarks), every figure in % of VDD."""
    vdd = values["supply"][0]
    rail = 0.0 if rising else vdd
    edge1, edge2 = values["t_edge1"][0], values["t_edge2"][0]
    remarks = []

    if values["q_first"] is None or values["q_last"] is None:
        first = FAILED
        remarks.append("Q never crossed half the supply after edge 1")
    elif values["q_last"][0] > values["q_first"][0]:
        first = FAILED
        remarks.append(f"Q crossed half the supply {(values['q_first'][0] - edge1) * 1e12:.0f} ps after edge 1 "
                       f"and again {(values['q_last'][0] - edge1) * 1e12:.0f} ps after it")
    elif remark := settled(values, 1, vdd, rising):
        first = FAILED
        remarks.append(remark)
    else:
        first = abs(values["q_judge1"][0] - rail) / vdd * 100

    peak = max((values["q_high2"], values["q_low2"]), key=lambda pair: abs(pair[0] - rail))
    if remark := settled(values, 2, vdd, rising):
        second = FAILED
        remarks.append(remark)
    else:
        second = abs(peak[0] - rail) / vdd * 100
    if values["q_cross2"] is not None:
        remarks.append(f"Q crossed half the supply {(values['q_cross2'][0] - edge2) * 1e12:.0f} ps after edge 2")
    elif peak[1] is not None and second >= 1:
        remarks.append(f"Q furthest from its rail {(peak[1] - edge2) * 1e12:.0f} ps after edge 2")
    return max(first, second), first, second, remarks


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: hold_cpsff_1.py LIBERTY_FOLDER")
    corner, folder = setting("CORNER"), Path(setting("DIR"))
    vdd, temp = real(setting("VDD"), "SIGNOFF_VDD"), real(setting("TEMP"), "SIGNOFF_TEMP")
    header, netlist = setting("HEADER"), setting("NETLIST")

    name, (data_slews, clock_slews) = description_of(corner, vdd, temp)
    library = Path(argv[1]) / name / f"finch_pulse_{name}.lib"
    entries = hold_entries(library, vdd, temp, data_slews, clock_slews)
    if sum(entry[:3] == SLOW_D for entry in entries) != 1:
        raise BenchError(f"{library.name} has no hold_rising rise_constraint entry at D {SLOW_D[1]} ns, CLK {SLOW_D[2]} ns")

    deck = write_deck(folder, header, netlist)
    trials = [dict(cslew=cslew * 1e-9, dslew=dslew * 1e-9, hold=hold * 1e-9, rising=EDGES[edge], load=LOAD)
              for edge, dslew, cslew, hold in entries]
    parts, seconds = run_trials(deck, trials)
    print(f"ngspice: {len(trials)} runs in one process, {seconds:.1f} CPU-s", flush=True)

    lines, figures = [], {}
    for entry, part in zip(entries, parts):
        edge, dslew, cslew, hold = entry
        where = f"hold_rising {edge}_constraint at D {dslew:g} ns, CLK {cslew:g} ns"
        values = measured(part, temp, where)
        if abs(values["supply"][0] - vdd) > 1e-3:
            raise BenchError(f"{where}: VDD measured {values['supply'][0]:g} V, and the corner has {vdd:g} V")
        figure, first, second, remarks = judge(values, EDGES[edge])
        figures[entry[:3]] = figure
        lines.append(f"{where}, hold {hold * 1e3:.1f} ps: {figure:.2f}% of VDD "
                     f"(edge 1 {first:.2f}%, edge 2 {second:.2f}%)" + "".join(f", {remark}" for remark in remarks))

    print("\n".join(lines))
    print(f"slow_d_pct = {figures[SLOW_D]:.6f}")
    print(f"q_pct = {max(figures.values()):.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, LibertyError) as error:
        print(f"hold_cpsff_1: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
