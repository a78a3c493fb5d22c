import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from dipsel.strike import bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "dipsel__dplat_1.cdl"
RING = ("X0", "X1", "X2", "X3")


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n.temp 25\n.param vdd=1.8\n")
    values = dict(os.environ, SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8",
                  SIGNOFF_TEMP="25", SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_HEADER=str(header),
                  SIGNOFF_NETLIST=str(SCHEMATIC))
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.fixture
def placed(monkeypatch):
    monkeypatch.setitem(bench.PLACEMENTS, "dipsel__dplat_1", SimpleNamespace(storage=(RING,)))


@pytest.mark.parametrize("changes, options, message", [
    ({"SIGNOFF_HEADER": None}, (), "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_TEMP": "hot"}, (), "SIGNOFF_TEMP is 'hot'"),
    ({}, ("--cell", "strike_reversed"), "dipsel.cells has no placement of strike_reversed"),
    ({"SIGNOFF_NETLIST": str(CASES / "strike_nodes.spice")}, (), "holds no subcircuit dipsel__dplat_1"),
    ({"SIGNOFF_NETLIST": str(CASES / "strike_dplat_no_x2.spice")}, (), "storage node X2 is no net"),
])
def test_bench_fails_before_ngspice(tmp_path, capsys, placed, changes, options, message):
    code = bench.main(["--ngspice", str(CASES / "absent_ngspice")] + list(options), environment(tmp_path, **changes))

    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert err.startswith("strike bench failed: ") and message in err
    assert not (tmp_path / "work").exists()


def test_bench_without_ngspice_fails(tmp_path, capsys, placed):
    code = bench.main(["--ngspice", str(CASES / "absent_ngspice"), "--jobs", "2"], environment(tmp_path))

    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "strike bench failed: ngspice could not be started" in err


def test_bench_with_garbled_ngspice_output_fails(tmp_path, capsys, monkeypatch, placed):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", "c0_n0_held = 1.6\\nc0_n0_judged = 1,6")

    code = bench.main(["--ngspice", str(CASES / "fake_ngspice"), "--jobs", "3"], environment(tmp_path))

    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "'c0_n0_judged = 1,6', which is no number" in err
    assert not (tmp_path / "work" / bench.TABLE).exists()
