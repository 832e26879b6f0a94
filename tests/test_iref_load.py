import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

VTOI = """.subckt vtoi vdd vss vctrl band4 band3 band2 band1 band0 ibn iref vring
Nfo iref fd vss vss nmos_lvt nfin=144 l=336n
Npd iref iref vdd vdd pmos_slvt nfin=576 l=168n asej={jarea(576)} $ reference diode
Nbase vs iref vdd vdd pmos_slvt nfin=1632 l=168n
.ends vtoi
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return {"netlist": str(path)}


def test_copies_the_diode_with_its_size_and_junctions(tmp_path):
    line = vcolib.iref_load(netlist(tmp_path, VTOI), "Nird", "vdda")
    assert line == "Nird iref iref vdda vdda pmos_slvt nfin=576 l=168n asej={jarea(576)}"


def test_a_diode_of_another_size_is_followed(tmp_path):
    line = vcolib.iref_load(netlist(tmp_path, VTOI.replace("nfin=576", "nfin=96")), "N", "vdd")
    assert "nfin=96 " in line


def test_missing_diode_fails(tmp_path):
    with pytest.raises(sr.SimError):
        vcolib.iref_load(netlist(tmp_path, VTOI.replace("Npd iref iref", "Npd iref x")), "N", "vdd")
    with pytest.raises(sr.SimError):
        vcolib.iref_load(netlist(tmp_path, "* no vtoi\n"), "N", "vdd")
