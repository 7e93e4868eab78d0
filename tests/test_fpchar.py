import os
import re
import subprocess

from test_benches import CASES, kit
from test_char import fpchar

STANDIN = CASES / "char" / "standin_ms.spice"
DESCRIPTION = CASES / "char" / "standin.toml"
WARNING = re.compile(r"warning\s*:.*(source|pwl|step)|timestep too small|tmax is now set", re.I)


def run_fpchar(folder, *words, description=DESCRIPTION):
    kit()
    command = [str(fpchar()), "fp_standin_ms", "--netlist", str(STANDIN), "--description", str(description),
               "--corners", "tt", "--out", str(folder), *words]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_master_slave_hold_is_searched_below_zero(tmp_path):
    result = run_fpchar(tmp_path, "--only", "hold_rise", "-j", "1")
    assert result.returncode == 0, result.stdout + result.stderr
    log = (tmp_path / "tt_1p20V_27C" / "fp_standin_ms" / "hold_rise.log").read_text()
    runs = int(re.search(r"hold_rise: (\d+) runs", result.stdout).group(1))
    tally = os.environ.get("FP_NGSPICE_TALLY")
    if tally:
        with open(tally, "a") as handle:
            handle.write(f"{tmp_path}\n" * runs)

    # four inverters of data path against one of clock leave D free about three inverter delays before the edge
    values = [float(value) for value in re.findall(r"^fp_result hold_rise \S+ \S+ value=(\S+)", log, re.M)]
    assert len(values) == 1, log[-2000:]
    assert -200e-12 < values[0] < -20e-12
    assert not [line for line in log.splitlines() if WARNING.search(line)]


def test_fpchar_refuses_a_missing_or_garbled_description(tmp_path):
    missing = run_fpchar(tmp_path, "--deck", "hold_rise", description=tmp_path / "nosuch.toml")
    assert missing.returncode == 2 and "nosuch.toml: cannot be read" in missing.stderr

    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESCRIPTION.read_text().replace("vdd = 1.20", "vdd = 1,20"))
    result = run_fpchar(tmp_path, "--deck", "hold_rise", description=garbled)
    assert result.returncode == 2 and "garbled.toml:4: cannot read '1,20'" in result.stderr

    other = run_fpchar(tmp_path, "--deck", "hold_rise")
    assert other.returncode == 0, other.stderr
    unknown = subprocess.run([str(fpchar()), "fp_nosuch_1", "--netlist", str(STANDIN), "--description",
                              str(DESCRIPTION), "--deck", "hold_rise", "--out", str(tmp_path)],
                             capture_output=True, text=True, timeout=60)
    assert unknown.returncode == 2 and "no cell named fp_nosuch_1" in unknown.stderr
