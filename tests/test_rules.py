import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "src" / "rules" / "gen_rules.py"
HEADER = ROOT / "src" / "rules" / "sg13g2_rules.h"
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's rule deck cannot be read"
    return Path(root) / DECK


def generate(source, out):
    return subprocess.run([sys.executable, str(GENERATOR), str(source), str(out)],
                          capture_output=True, text=True, timeout=60)


def header_rules(text):
    return {rule: float(value) for value, rule in
            re.findall(r"^constexpr double \w+ = (\S+);  // (\S+)$", text, re.MULTILINE)}


def test_committed_header_matches_the_deck(tmp_path):
    out = tmp_path / "rules.h"
    result = generate(deck(), out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == HEADER.read_text()


@pytest.mark.parametrize("rule, key, value", [("Act.a", "Act_a", 0.15), ("Gat.a", "Gat_a", 0.13), ("M1.b", "M1_b", 0.18)])
def test_spot_checks_against_the_deck(rule, key, value):
    rules = json.loads(deck().read_text())["drc_rules"]
    assert rules[key] == value
    assert header_rules(HEADER.read_text())[rule] == value


def test_no_value_becomes_a_comment(tmp_path):
    source = tmp_path / "deck.json"
    source.write_text(json.dumps({"drc_rules": {"Act_a": 0.15, "LBE_h": "No value"}}))
    out = tmp_path / "rules.h"
    result = generate(source, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "constexpr double act_a = 0.15;  // Act.a" in text
    assert "// LBE.h: no value in the deck" in text
    assert "lbe_h" not in text


def test_missing_json_fails(tmp_path):
    out = tmp_path / "rules.h"
    result = generate(tmp_path / "none.json", out)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not out.exists()


def test_garbled_json_fails(tmp_path):
    source = tmp_path / "deck.json"
    source.write_text('{"drc_rules": {"Act_a": 0.15, "Gat_a"')
    out = tmp_path / "rules.h"
    result = generate(source, out)
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not out.exists()


def test_json_without_rules_fails(tmp_path):
    source = tmp_path / "deck.json"
    source.write_text(json.dumps({"rules": {"Act_a": 0.15}}))
    out = tmp_path / "rules.h"
    result = generate(source, out)
    assert result.returncode != 0
    assert "no drc_rules table" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", ['"0.13um"', '"no value"', "null", "true", "[0.13]", "NaN"])
def test_non_numeric_value_fails(tmp_path, text):
    source = tmp_path / "deck.json"
    source.write_text('{"drc_rules": {"Act_a": 0.15, "Gat_a": ' + text + "}}")
    out = tmp_path / "rules.h"
    result = generate(source, out)
    assert result.returncode != 0
    assert "Gat_a" in result.stderr
    assert not out.exists()
