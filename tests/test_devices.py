from pathlib import Path

import pytest

from dipsel.checks import devices
from dipsel.checks.devices import CORNERS, Corner, DeviceCheckError, check, main, read_sizes

CASES = Path(__file__).parent / "cases"
FAKE_NGSPICE = str(CASES / "fake_ngspice")
NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
TWO_DEVICES = CASES / "devices_continued.cdl"
TT = (CORNERS[0],)
BOTH_ON = "i(vdev1) = 8.4e-05\ni(vdev2) = 1.9e-04"

SS_TEMPERATURES = (
    Corner("ss", "ss", 1.6, 100),
    Corner("ss_25c", "ss", 1.6, 25),
    Corner("ss_m40c", "ss", 1.6, -40),
)


def failures(report):
    return {key: result.problems for key, result in report.items() if not result.passed}


# PROJECT CELLS

def test_project_cells_pass_at_every_corner():
    report = check()

    sizes = {key[:3] for key in report}
    assert (NFET, 0.42, 0.15) in sizes and (PFET_HVT, 0.63, 0.15) in sizes
    assert set(report) == {size + (corner.name,) for size in sizes for corner in CORNERS}
    assert not failures(report)


# SIZES WITHOUT A MODEL BIN

def test_nfet_below_narrowest_bin_fails_at_every_corner():
    report = check([CASES / "devices_nfet_w036.cdl"])

    for corner in CORNERS:
        result = report[(NFET, 0.36, 0.15, corner.name)]
        assert not result.passed
        assert any(devices.NO_MODEL in problem for problem in result.problems), result.problems


@pytest.mark.xfail(strict=True, reason=(
    "pfet_01v8_hvt w=0.42 l=0.5 in the combined models, hsa mode, ngspice 45, at ss 1.6 V "
    "and 100, 25 and -40 C: the operating point solves with no Pclm message and no error, "
    "so the stop that the design notes describe does not happen here"))
def test_hvt_w042_l050_stops_at_ss():
    report = check([CASES / "devices_hvt_w042_l050.cdl"], corners=SS_TEMPERATURES)

    problems = [problem for result in report.values() for problem in result.problems]
    assert any("Pclm" in problem and "not positive" in problem for problem in problems), report


# CDL READING

def test_continuation_lines_are_joined():
    assert set(read_sizes([TWO_DEVICES])) == {(PFET_HVT, 0.63, 0.15), (NFET, 0.42, 0.15)}


@pytest.mark.parametrize("case", ["devices_garbled_width", "devices_no_length", "devices_three_terminals"])
def test_garbled_device_line_fails(case):
    with pytest.raises(DeviceCheckError, match="%s.cdl:3" % case):
        check([CASES / ("%s.cdl" % case)])

    assert main([str(CASES / ("%s.cdl" % case))]) == 2


def test_missing_cdl_fails():
    with pytest.raises(DeviceCheckError, match="does not exist"):
        check([CASES / "devices_not_here.cdl"])


def test_cdl_without_kit_devices_fails():
    with pytest.raises(DeviceCheckError, match="no sky130_fd_pr device"):
        read_sizes([CASES / "devices_none.cdl"])


# NGSPICE RUN

def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))

    report = check()

    assert report and all("not on PATH" in " ".join(problems) for problems in failures(report).values())
    assert len(failures(report)) == len(report)
    assert main([]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("output, status, failing", [
    (BOTH_ON, 0, set()),
    (BOTH_ON + "\nFatal: Pclm = -2.5e-01 is not positive.", 0, {1, 2}),
    (BOTH_ON + "\nError: unknown subckt: xdev2 feed2 vdd 0 0 sky130_fd_pr__nfet_01v8", 0, {2}),
    (BOTH_ON + "\nerror: no such vector", 0, {1, 2}),
    ("m.xdev1.msky130_fd_pr__pfet_01v8_hvt feed1\ncould not find a valid modelname\n" + BOTH_ON, 0, {1}),
    ("i(vdev1) = 8.4e-05", 0, {2}),
    ("i(vdev1) = 8.4e-05\ni(vdev2) = nan", 0, {2}),
    ("", 0, {1, 2}),
    (BOTH_ON, 1, {1, 2}),
    ("i(vdev1) = 1.0e-07\ni(vdev2) = 0.99e-07", 0, {2}),
], ids=["clean", "fatal", "error", "lower-case error", "no model", "one result missing",
        "result not a number", "no output", "exit status", "on-current limit"])
def test_ngspice_output_is_judged(monkeypatch, output, status, failing):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", output)
    monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))

    report = check([TWO_DEVICES], corners=TT, ngspice=FAKE_NGSPICE)

    order = list(read_sizes([TWO_DEVICES]))
    failed = {order.index(key[:3]) + 1 for key in failures(report)}
    assert failed == failing, failures(report)


def test_ngspice_time_out_fails(monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_SLEEP", "30")

    report = check([TWO_DEVICES], corners=TT, ngspice=FAKE_NGSPICE, timeout=1)

    assert len(failures(report)) == 2
    assert all("did not finish" in " ".join(problems) for problems in failures(report).values())
