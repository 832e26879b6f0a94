import glob
import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PARAMS = ("asej", "adej", "psej", "pdej")


def missing_junctions(text):
    """(line number, device name) of every transistor line (a name starting with N) inside a
    .subckt that lacks any of the four junction parameters."""
    out = []
    inside = False
    for k, line in enumerate(text.splitlines(), 1):
        code = line.split("$")[0].strip()
        low = code.lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and code[:1] in ("N", "n"):
            keys = set(re.findall(r"\b(\w+)\s*=", low))
            if not all(p in keys for p in PARAMS):
                out.append((k, code.split()[0]))
    return out


def cell_files():
    files = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))
    assert len(files) >= 12
    return files


@pytest.mark.parametrize("path", cell_files(), ids=os.path.basename)
def test_every_transistor_has_junctions(path):
    with open(path) as f:
        assert missing_junctions(f.read()) == []


def test_check_finds_a_device_without_junctions():
    text = (".subckt inv vdd vss a y\n"
            "Np y a vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} "
            "pdej={jperim(2)}\n"
            "Nn y a vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} "
            "$ pdej left out\n"
            ".ends inv\n")
    assert missing_junctions(text) == [(3, "Nn")]


def test_a_comment_does_not_count_as_a_parameter():
    text = ".subckt c a\nNx a a 0 0 nmos_lvt nfin=1 $ asej= adej= psej= pdej=\n.ends c\n"
    assert missing_junctions(text) == [(2, "Nx")]


def test_rule_is_stated_once_and_included_in_every_deck():
    with open(os.path.join(ROOT, "signoff", "pll.toml"), "rb") as f:
        cfg = tomllib.load(f)
    assert cfg["spice"]["include"] == ["spice/junction.inc"]
    with open(os.path.join(ROOT, "spice", "junction.inc")) as f:
        rule = f.read()
    assert re.search(r"^\.func jarea\(n\)", rule, re.M)
    assert re.search(r"^\.func jperim\(n\)", rule, re.M)
    for path in cell_files():
        with open(path) as f:
            assert ".func" not in f.read().lower()
