import re

import pytest

from test_benches import BENCHES, CASES, CELL, BenchError, figure, kit, number, run_deck

ENERGY = BENCHES / "energy_cpsff_1.sp"
STANDIN = CASES / "standin_energy.spice"
STANDIN_KIT = CASES / "standin_energy_kit.spice"
STANDIN_DFRBP = CASES / "standin_energy_dfrbp.spice"
CHARGE = CASES / "clk_charge.sp"
VDD = 1.2
PERIOD = 4e-9
PATTERNS = ("e0", "e1", "e25", "e50", "e100")
RATIOS = ("ratio_idle", "ratio_25", "high_over_low")
QUIET = dict(il="0", ih="0", tcq="150p", qgain="1", qoff="0", cclk="0", cd="0",
             kl="0", kh="0", ktcq="150p", kqgain="1", kqoff="0")


def kit_netlist():
    return kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_cells(folder, names):
    text = kit_netlist().read_text()
    blocks = []
    for name in names:
        found = re.findall(rf"^\.subckt {name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if len(found) != 1:
            raise BenchError(f"{name} is defined {len(found)} times in the kit netlist")
        blocks.append(found[0])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


def run_energy(folder, cell, includes, models, params):
    body = "".join(f".include {path}\n" for path in includes) + ENERGY.read_text().split("\n", 1)[1]
    return run_deck(folder, ENERGY, cell, dict(vdd=VDD, **params), models=models, body=body)


def run_standins(folder, **changes):
    return run_energy(folder, STANDIN, [STANDIN_KIT, STANDIN_DFRBP], False, {**QUIET, **changes})


def per_cycle_fj(current):
    return current * VDD * PERIOD * 1e15


def charged_fj(capacitance):
    return capacitance * VDD ** 2 * 1e15


# arithmetic on behavioural stand-ins, every figure known in advance

def test_energy_per_cycle_is_current_times_supply_times_period(tmp_path):
    output = run_standins(tmp_path, il="10u", ih="10u", kl="25u", kh="25u")
    for pattern in PATTERNS:
        assert figure(output, f"cell_{pattern}_fj") == pytest.approx(per_cycle_fj(10e-6), rel=1e-3)
        assert figure(output, f"kit_{pattern}_fj") == pytest.approx(per_cycle_fj(25e-6), rel=1e-3)
    assert figure(output, "cell_clk_fj") == pytest.approx(0, abs=1e-6)
    assert figure(output, "kit_clk_fj") == pytest.approx(0, abs=1e-6)
    assert figure(output, "ratio_25") == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("currents, high_over_low", [
    (dict(il="16u", ih="8u", kl="20u", kh="40u"), 0.5),
    (dict(il="8u", ih="16u", kl="40u", kh="20u"), 2.0),
])
def test_ratio_idle_takes_the_greater_idle_ratio(tmp_path, currents, high_over_low):
    output = run_standins(tmp_path, **currents)
    il, ih, kl, kh = (number(currents[name]) for name in ("il", "ih", "kl", "kh"))
    assert figure(output, "cell_e0_fj") == pytest.approx(per_cycle_fj(il), rel=1e-3)
    assert figure(output, "cell_e1_fj") == pytest.approx(per_cycle_fj(ih), rel=1e-3)
    assert figure(output, "kit_e0_fj") == pytest.approx(per_cycle_fj(kl), rel=1e-3)
    assert figure(output, "kit_e1_fj") == pytest.approx(per_cycle_fj(kh), rel=1e-3)

    # every activity pattern holds D high for half its cycles
    for pattern in ("e25", "e50", "e100"):
        assert figure(output, f"cell_{pattern}_fj") == pytest.approx(per_cycle_fj((il + ih) / 2), rel=1e-3)

    assert figure(output, "ratio_idle") == pytest.approx(0.8, rel=1e-3)
    assert figure(output, "ratio_25") == pytest.approx(0.4, rel=1e-3)
    assert figure(output, "high_over_low") == pytest.approx(high_over_low, rel=1e-3)


@pytest.mark.parametrize("tcq", [20, 1980])
def test_capture_just_inside_the_delay_window_passes(tmp_path, tcq):
    output = run_standins(tmp_path, il="10u", ih="10u", kl="20u", kh="20u", tcq=f"{tcq}p")
    assert figure(output, "cell_clk_q_ps") == pytest.approx(tcq, abs=1)
    assert figure(output, "kit_clk_q_ps") == pytest.approx(150, abs=1)
    assert figure(output, "ratio_idle") == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("changes, failing", [
    (dict(qgain="0"), RATIOS + ("cell_clk_q_ps",)),
    (dict(qgain="0", qoff="1"), RATIOS + ("cell_clk_q_ps",)),
    (dict(tcq="-20p"), RATIOS),
    (dict(tcq="2020p"), RATIOS + ("cell_clk_q_ps",)),
    (dict(kqgain="0"), ("ratio_idle", "ratio_25", "kit_clk_q_ps")),
])
def test_a_missed_capture_fails_the_ratios_instead_of_reading_zero(tmp_path, changes, failing):
    output = run_standins(tmp_path, il="10u", ih="10u", kl="20u", kh="20u", **changes)
    for name in failing:
        with pytest.raises(BenchError):
            figure(output, name)
        assert not re.search(rf"^\s*{name}\s*=\s*[-+]?[0-9.]", output, re.M)
    for name in set(RATIOS) - set(failing):
        assert figure(output, name) == pytest.approx(1.0, rel=1e-3)
    assert figure(output, "cell_e0_fj") == pytest.approx(per_cycle_fj(10e-6), rel=1e-3)


# pin shares against capacitors and against a second simulation, on the kit's models

def test_kit_cells_are_copied_whole_and_a_missing_one_refuses(tmp_path):
    text = kit_cells(tmp_path, ("sg13g2_inv_1",)).read_text()
    assert text.startswith(".subckt sg13g2_inv_1 Y A VDD VSS")
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends")
    with pytest.raises(BenchError):
        kit_cells(tmp_path, ("sg13g2_inv_1", "sg13g2_nocell_1"))


@pytest.mark.slow
def test_pin_shares_match_capacitors_charged_by_the_kit_buffer(tmp_path):
    # a loaded sg13g2_buf_2 also draws more of its own energy, about 4% to 6% of C*VDD^2
    # at 20 fF to 30 fF but 12% at 4 fF, so the capacitors are large enough to stay inside 10%
    includes = [kit_cells(tmp_path / "kit", ("sg13g2_buf_2", "sg13g2_inv_1")), STANDIN_DFRBP]
    output = run_energy(tmp_path, STANDIN, includes, True, {**QUIET, "cclk": "20f", "cd": "30f"})
    clock = charged_fj(20e-15)
    data = charged_fj(30e-15)
    idle = figure(output, "cell_e0_fj")
    assert figure(output, "cell_clk_fj") == pytest.approx(clock, rel=0.1)
    assert idle == pytest.approx(clock, rel=0.1)
    assert figure(output, "cell_e1_fj") == pytest.approx(clock, rel=0.1)

    # one rising D edge in every eight cycles at 25% activity, every four at 50%, every two at 100%
    assert figure(output, "cell_e25_fj") - idle == pytest.approx(data / 8, rel=0.1)
    assert figure(output, "cell_e50_fj") - idle == pytest.approx(data / 4, rel=0.1)
    assert figure(output, "cell_e100_fj") - idle == pytest.approx(data / 2, rel=0.1)


@pytest.mark.slow
def test_clock_share_of_the_cell_matches_its_pin_charge(tmp_path):
    # both with D low, since the bench takes its clock share in the all-zero pattern
    includes = [kit_cells(tmp_path / "kit", ("sg13g2_buf_2", "sg13g2_inv_1")), STANDIN_DFRBP]
    bench = run_energy(tmp_path / "bench", CELL, includes, True, {**QUIET, "kl": "20u", "kh": "30u"})
    charge = run_deck(tmp_path / "charge", CHARGE, CELL, dict(vdd=VDD))
    assert figure(bench, "cell_clk_fj") == pytest.approx(charged_fj(figure(charge, "clk_ff") * 1e-15), rel=0.15)

    # the ratios recomputed from the printed energies
    cell = {pattern: figure(bench, f"cell_{pattern}_fj") for pattern in PATTERNS}
    flop = {pattern: figure(bench, f"kit_{pattern}_fj") for pattern in PATTERNS}
    idle = max(cell["e0"] / flop["e0"], cell["e1"] / flop["e1"])
    assert figure(bench, "ratio_idle") == pytest.approx(idle, rel=1e-4)
    assert figure(bench, "ratio_25") == pytest.approx(cell["e25"] / flop["e25"], rel=1e-4)
    assert figure(bench, "high_over_low") == pytest.approx(cell["e1"] / cell["e0"], rel=1e-4)
    assert (figure(bench, "cell_captured"), figure(bench, "kit_captured")) == (1, 1)
