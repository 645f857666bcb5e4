import os
import subprocess
import sys
from pathlib import Path

import pytest
from support import load_bench

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "trim.py"
STANDIN = ROOT / "tests" / "cases" / "eucaph_standin.spice"


trim = load_bench("trim")


def run_script(folder, netlist_text):
    header = folder / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist_text)
    run = folder / "run"
    run.mkdir()
    home = folder / "home"
    home.mkdir()
    environment = {
        **os.environ,
        "HOME": str(home),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(run),
        "SIGNOFF_CORNER": "tt_1v80_27C",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1",
    }
    return subprocess.run(
        [sys.executable, str(SCRIPT)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def run_standin(folder, **parameters):
    lines = [f".include {STANDIN}"] + [f".param {name}={value}" for name, value in parameters.items()]
    return run_script(folder, "\n".join(lines) + "\n")


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert set(values) == {"offset_raw_na", "offset_na", "range_na", "drift_na", "code"}
    return values


def linear(offset, lsb=55e-9):
    return lambda code: offset + lsb * code


# pin levels

def test_pin_levels_sign_and_magnitude():
    assert trim.pin_levels(0) == {"c5": 0, "c4": 0, "c3": 0, "c2": 0, "c1": 0, "c0": 0}
    assert trim.pin_levels(19) == {"c5": 0, "c4": 1, "c3": 0, "c2": 0, "c1": 1, "c0": 1}
    assert trim.pin_levels(-7) == {"c5": 1, "c4": 0, "c3": 0, "c2": 1, "c1": 1, "c0": 1}
    assert trim.pin_levels(-31) == {"c5": 1, "c4": 1, "c3": 1, "c2": 1, "c1": 1, "c0": 1}


@pytest.mark.parametrize("code", [32, -32, 1.0, True])
def test_pin_levels_refuse_other_codes(code):
    with pytest.raises(trim.TrimError):
        trim.pin_levels(code)


# parser

def test_value_line():
    assert trim.parse_value("i(vprobe) = -1.30500e-06") == pytest.approx(-1.305e-6)


@pytest.mark.parametrize(
    "line",
    [
        "i(vprobe) = 1.2e-0x",
        "i(vprobe) =",
        "i(vprobe) = 1.0e-06,0.0",
        "v(out) = 1.0e-06",
        "i(vprobe) = nan",
        "i(vprobe) = -inf",
    ],
)
def test_value_line_refused(line):
    with pytest.raises(trim.TrimError):
        trim.parse_value(line)


def test_operating_point_read():
    reply = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "i(vprobe) = 8.3e-09"]
    assert trim.read_operating_point(reply) == (-40.0, pytest.approx(8.3e-9))


@pytest.mark.parametrize(
    "reply",
    [
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "Warning from checkvalid: vector vprobe#branch is not available or has zero length."],
        ["i(vprobe) = 1e-07"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "Error: Transient op failed, timestep too small",
         "op simulation(s) aborted",
         "i(vprobe) = 1e-07"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "i(vprobe) = 1e-07", "i(vprobe) = 2e-07"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "i(vprobe) = nan"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "Transient op finished successfully",
         "i(vprobe) = 1e-07"],
    ],
    ids=["missing", "no_analysis", "failed", "twice", "nan", "fallback"],
)
def test_operating_point_refused(reply):
    with pytest.raises(trim.TrimError):
        trim.read_operating_point(reply)


# figures

def test_range_takes_smaller_shift():
    assert trim.range_na(0.1e-6, 1.5e-6, -1.4e-6) == pytest.approx(1400)
    assert trim.range_na(0.1e-6, 1.3e-6, -1.6e-6) == pytest.approx(1200)


def test_range_negative_for_wrong_direction():
    assert trim.range_na(0.0, -1.7e-6, 1.7e-6) == pytest.approx(-1700)


def test_drift_takes_larger_change():
    assert trim.drift_na(10e-9, 40e-9, -5e-9) == pytest.approx(30)
    assert trim.drift_na(10e-9, 0.0, -25e-9) == pytest.approx(35)


# procedure on the bench's side

@pytest.mark.parametrize("offset, code", [(400e-9, -7), (-700e-9, 13), (0.0, 0), (27e-9, 0), (28e-9, -1)])
def test_procedure_code(offset, code):
    assert trim.eucaph_trim.trim(linear(offset)).code == code


@pytest.mark.parametrize("offset, end_code", [(3e-6, -31), (-3e-6, 31)])
def test_procedure_at_end_of_range(offset, end_code):
    with pytest.raises(trim.eucaph_trim.OutOfRange) as refusal:
        trim.eucaph_trim.trim(linear(offset))
    assert refusal.value.end_code == end_code


def test_procedure_refuses_falling_dac():
    with pytest.raises(trim.eucaph_trim.Refused):
        trim.eucaph_trim.trim(linear(100e-9, lsb=-55e-9))


# script on the stand-in

@pytest.mark.parametrize("offset, code, raw", [("400n", -7, 400), ("-700n", 13, -700)])
def test_known_offset(tmp_path, offset, code, raw):
    result = figures(run_standin(tmp_path, offset=offset))
    assert result["code"] == code
    assert result["offset_raw_na"] == pytest.approx(raw)
    assert result["offset_na"] == pytest.approx(15, abs=0.01)
    assert result["offset_na"] < 28


@pytest.mark.parametrize(
    "lsb_up, lsb_down, expected",
    [("53n", "57n", 31 * 53), ("57n", "52n", 31 * 52)],
    ids=["up_smaller", "down_smaller"],
)
def test_range(tmp_path, lsb_up, lsb_down, expected):
    result = figures(run_standin(tmp_path, lsb_up=lsb_up, lsb_down=lsb_down))
    assert result["range_na"] == pytest.approx(expected, abs=0.01)


def test_wrong_direction_fails(tmp_path):
    result = run_standin(tmp_path, lsb_up="-55n", lsb_down="-55n")
    assert result.returncode != 0
    assert "range_na = -1705.000" in result.stdout.splitlines()
    assert "offset_na" not in result.stdout


def test_uneven_halves_refused_with_range(tmp_path):
    result = run_standin(tmp_path, lsb_up="58n", lsb_down="45n")
    assert result.returncode != 0
    assert "scatter" in result.stderr
    assert "range_na = 1395.000" in result.stdout.splitlines()
    assert "offset_na" not in result.stdout


@pytest.mark.parametrize("offset, end_code, left", [("1.8u", -31, 95), ("-1.75u", 31, 45)])
def test_outside_range_keeps_end_code(tmp_path, offset, end_code, left):
    done = run_standin(tmp_path, offset=offset)
    assert "outside the trim range" in done.stderr
    result = figures(done)
    assert result["code"] == end_code
    assert result["offset_na"] == pytest.approx(left, abs=0.01)


def test_readings_logged_for_the_tester(tmp_path):
    result = figures(run_standin(tmp_path, offset="-700n"))
    readings = trim.eucaph_trim.read_log(tmp_path / "run" / "trim_readings.csv")
    assert set(readings) >= {-16, 0, 16, 12, 13, 14}
    assert trim.eucaph_trim.trim(trim.eucaph_trim.logged(readings)).code == result["code"]


@pytest.mark.parametrize(
    "linear_part, square_part, expected",
    [("0.1n", "0", 67 * 0.1), ("0.5n", "0.01n", 58 * 0.5 + 58**2 * 0.01)],
    ids=["cold_larger", "hot_larger"],
)
def test_drift(tmp_path, linear_part, square_part, expected):
    result = figures(run_standin(tmp_path, drift_linear=linear_part, drift_square=square_part))
    assert result["drift_na"] == pytest.approx(expected, abs=0.01)


def test_files_stay_in_run_folder(tmp_path):
    figures(run_standin(tmp_path, offset="400n"))
    deck = (tmp_path / "run" / "trim.sp").read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == [str(tmp_path / name) for name in ("header.spice", "netlist.spice")]
    assert list((tmp_path / "home").iterdir()) == []


def test_failing_simulation(tmp_path):
    broken = """\
.subckt eucaph iin iout ibias trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
rin iin vss 50k
rbias ibias vss 100k
bout vss iout i=sqrt(v(iout,vss)-5)
.ends
"""
    result = run_script(tmp_path, broken)
    assert result.returncode != 0
    assert "simulation failed" in result.stderr
    assert result.stdout == ""


def test_missing_macro(tmp_path):
    result = run_script(tmp_path, "* no eucaph here\n")
    assert result.returncode != 0
    assert result.stdout == ""
