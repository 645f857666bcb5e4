import math
from pathlib import Path

import numpy as np
import pytest
from support import figures, run_post as run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

PKPK = 10e-6
AMPLITUDE = PKPK / 2
SINE_FREQUENCY = 159.15e3
STEP = 5e-9
SINE_START = 1e-6
SQUARE_START = 20e-6
HALF_PERIOD = 0.5e-6
EDGE = 5e-9
EDGES = 8


def write_wave(path, columns):
    names = list(columns)
    lines = ["".join(f" {name:<17}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


# tran

def edge_starts():
    return [SQUARE_START + k * HALF_PERIOD for k in range(EDGES)]


def stimulus(square=True):
    end = SQUARE_START + EDGES * HALF_PERIOD if square else SQUARE_START - STEP
    time = np.arange(round(end / STEP) + 1) * STEP
    iin = np.zeros_like(time)
    sine = (time >= SINE_START) & (time < SINE_START + 3 / SINE_FREQUENCY)
    iin[sine] = AMPLITUDE * np.sin(2 * np.pi * SINE_FREQUENCY * (time[sine] - SINE_START))
    corners, levels, level = [SQUARE_START], [0.0], AMPLITUDE
    for start in edge_starts():
        corners += [start + EDGE, start + HALF_PERIOD]
        levels += [level, level]
        level = -level
    later = time >= SQUARE_START
    iin[later] = np.interp(time[later], corners, levels)
    return time, iin


def errors(values):
    return {name: value for name, value in values.items() if name.startswith("err_")}


def tran_case(folder, square=True, slew=False, spikes=(), gain=1.0, offsets=(0.01, 0.02)):
    time, iin = stimulus(square)
    iref = -iin
    error = np.where(time < SQUARE_START, *offsets) * PKPK
    for start in edge_starts():
        if slew:
            error[(time >= start) & (time <= start + EDGE + 90e-9)] = 0.3 * PKPK
    for edge, after, size in spikes:
        error[np.argmin(np.abs(time - (edge_starts()[edge] + EDGE + after)))] = size * PKPK
    write_wave(folder / "tran.dat", {"time": time, "iin": iin, "iout": gain * iref + error, "iref": iref})


def test_tran_known_errors(tmp_path):
    tran_case(tmp_path, slew=True)
    values, notes = figures(run("tran", tmp_path))
    assert errors(values) == pytest.approx({"err_pct": 2, "err_sine_pct": 1, "err_square_pct": 2}, rel=1e-5)
    assert not notes


def test_tran_default_start_skips_residue_and_ramp(tmp_path):
    tran_case(tmp_path)
    wave = np.loadtxt(tmp_path / "tran.dat", skiprows=1)
    before = wave[:, 0] < SINE_START
    wave[before, 1] = 1e-18
    wave[before, 2] = 3 * PKPK
    write_wave(tmp_path / "tran.dat", dict(zip(["time", "iin", "iout", "iref"], wave.T)))
    values, _ = figures(run("tran", tmp_path))
    assert errors(values) == pytest.approx({"err_pct": 2, "err_sine_pct": 1, "err_square_pct": 2}, rel=1e-5)


def test_tran_error_soon_after_edge_is_ignored(tmp_path):
    tran_case(tmp_path, spikes=[(2, 50e-9, 0.05)])
    values, _ = figures(run("tran", tmp_path))
    assert values["err_square_pct"] == pytest.approx(2, rel=1e-5)


def test_tran_error_late_after_edge_is_counted(tmp_path):
    tran_case(tmp_path, spikes=[(2, 150e-9, 0.05)])
    values, _ = figures(run("tran", tmp_path))
    assert values["err_square_pct"] == pytest.approx(5, rel=1e-5)
    assert values["err_pct"] == pytest.approx(5, rel=1e-5)
    assert values["err_sine_pct"] == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("gain, expected", [(2.0, 50), (-1.0, 100)])
def test_tran_wrong_gain_or_sign_shows(tmp_path, gain, expected):
    tran_case(tmp_path, gain=gain, offsets=(0, 0))
    values, _ = figures(run("tran", tmp_path))
    assert values["err_pct"] == pytest.approx(expected, rel=1e-3)


def jump_sign(edge):
    time, iin = stimulus()
    start = edge_starts()[edge]
    before, after = np.interp([start - STEP, start + EDGE + STEP], time, -iin)
    return np.sign(after - before)


def test_tran_overshoot_along_the_jump(tmp_path):
    tran_case(tmp_path, spikes=[(2, 50e-9, 0.05 * jump_sign(2))], offsets=(0, 0))
    values, _ = figures(run("tran", tmp_path))
    assert values["overshoot_pct"] == pytest.approx(5, rel=1e-3)


def test_tran_undershoot_is_no_overshoot(tmp_path):
    tran_case(tmp_path, spikes=[(2, 50e-9, -0.05 * jump_sign(2)), (3, 50e-9, 0.03 * jump_sign(3))],
              offsets=(0, 0))
    values, _ = figures(run("tran", tmp_path))
    assert values["overshoot_pct"] == pytest.approx(3, rel=1e-3)


def test_tran_overshoot_outside_settling_not_counted(tmp_path):
    tran_case(tmp_path, spikes=[(2, 150e-9, 0.05 * jump_sign(2))], offsets=(0, 0))
    values, _ = figures(run("tran", tmp_path))
    assert values["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_tran_start_in_square_part(tmp_path):
    tran_case(tmp_path)
    values, notes = figures(run("tran", tmp_path, "--start", "22e-6"))
    assert errors(values) == pytest.approx({"err_pct": 2, "err_square_pct": 2}, rel=1e-5)
    assert any("err_sine_pct" in line for line in notes)


def test_tran_sine_only(tmp_path):
    tran_case(tmp_path, square=False)
    values, notes = figures(run("tran", tmp_path))
    assert values == pytest.approx({"err_pct": 1, "err_sine_pct": 1}, rel=1e-3)
    assert any("err_square_pct" in line for line in notes)


# startup

START_TIME = np.arange(6001) * 10e-9


def settling_wave(ramp_end, tau, final=0.0):
    time = START_TIME
    iout = final + AMPLITUDE * np.exp(-np.maximum(time - ramp_end, 0) / tau)
    return {"time": time, "iout": iout, "pwr": 0.9e-3 + 0.5e-3 * np.exp(-time / 1e-6)}


def startup(folder, case_a, case_b):
    write_wave(folder / "startup_a.dat", case_a)
    write_wave(folder / "startup_b.dat", case_b)
    return run("startup", folder, "--ramp-end-a", "10e-6", "--ramp-end-b", "40e-6")


DECADES = math.log(AMPLITUDE / 0.1e-6)
STEP_US = 0.02


@pytest.mark.parametrize("tau_a, tau_b", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_startup_worst_case(tmp_path, tau_a, tau_b):
    values, notes = figures(startup(tmp_path, settling_wave(10e-6, tau_a), settling_wave(40e-6, tau_b)))
    assert values["settle_a_us"] == pytest.approx(tau_a * 1e6 * DECADES, abs=STEP_US)
    assert values["settle_b_us"] == pytest.approx(tau_b * 1e6 * DECADES, abs=STEP_US)
    assert values["settle_us"] == pytest.approx(2 * DECADES, abs=STEP_US)
    assert values["settle_us"] == max(values["settle_a_us"], values["settle_b_us"])
    assert values["power_mw"] == pytest.approx(0.9, rel=1e-6)
    assert not notes


def test_startup_inside_band_at_ramp_end(tmp_path):
    quiet = settling_wave(10e-6, 1e-6)
    quiet["iout"] = np.where(START_TIME < 10e-6, 1e-6, 0.0)
    values, _ = figures(startup(tmp_path, quiet, settling_wave(40e-6, 1e-6)))
    assert values["settle_a_us"] == 0
    assert values["settle_us"] == pytest.approx(DECADES, abs=STEP_US)


def test_startup_ringing_never_settles(tmp_path):
    ringing = settling_wave(40e-6, 1e-6)
    ringing["iout"] = 0.5e-6 * np.cos(2 * np.pi * START_TIME / 1e-6)
    values, notes = figures(startup(tmp_path, settling_wave(10e-6, 2e-6), ringing))
    assert "settle_us" not in values and "settle_b_us" not in values
    assert values["settle_a_us"] == pytest.approx(2 * DECADES, abs=STEP_US)
    assert values["power_mw"] == pytest.approx(0.9, rel=1e-6)
    assert any("settle_us" in line for line in notes)


def test_startup_final_far_from_zero(tmp_path):
    values, notes = figures(startup(tmp_path, settling_wave(10e-6, 2e-6), settling_wave(40e-6, 1e-6, final=3e-6)))
    assert "settle_us" not in values and "settle_b_us" not in values
    assert any("2 uA" in line for line in notes)


def test_startup_needs_ramp_ends(tmp_path):
    write_wave(tmp_path / "startup_a.dat", settling_wave(10e-6, 1e-6))
    write_wave(tmp_path / "startup_b.dat", settling_wave(40e-6, 1e-6))
    done = run("startup", tmp_path, "--ramp-end-a", "10e-6")
    assert done.returncode != 0 and "=" not in done.stdout


# headroom

def show_columns(devices):
    lines = []
    for first in range(0, len(devices), 3):
        group = devices[first:first + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append(f"{'device':>11}" + "".join(f" {name[:21]:>21}" for name, *_ in group))
        lines.append(f"{'model':>11}" + "".join(f" {'x:nshort_model.29':>21}" for _ in group))
        for index, key in enumerate(("vds", "vdsat", "id")):
            lines.append(f"{key:>11}" + "".join(f" {device[index + 1]: 21.6g}" for device in group))
        lines.append("")
    return "\n".join(lines) + "\n"


def show_single(devices):
    lines = []
    for name, *numbers in devices:
        lines += [f"{name}:", f"    {'model':<19}= x:nshort_model.29"]
        lines += [f"{key:>11} {value: 21.6g}" for key, value in zip(("vds", "vdsat", "id"), numbers)]
    return "\n".join(lines) + "\n"


LAYOUTS = {"columns": show_columns, "single": show_single}
UNEQUAL = [("m.xa", 0.32, 0.2, 2e-5), ("m.xb", 0.28, 0.2, 2e-5), ("m.xc", 0.5, 0.3, 2e-5), ("m.xd", 0.9, 0.1, 1e-5)]


def headroom(folder, text, *arguments):
    (folder / "show.txt").write_text(text)
    return run("headroom", folder, *arguments)


@pytest.mark.parametrize("layout", LAYOUTS)
@pytest.mark.parametrize("order", [1, -1])
def test_headroom_smallest_margin(tmp_path, layout, order):
    values, notes = figures(headroom(tmp_path, LAYOUTS[layout](UNEQUAL[::order])))
    assert values == {"margin_mv": pytest.approx(80)}
    assert any(line.startswith("note: worst device m.xb margin 80.0 mV") for line in notes)
    margins = [float(line.split()[0]) for line in (tmp_path / "headroom.txt").read_text().splitlines()[1:]]
    assert margins == sorted(margins) == [80, 120, 200, 800]


@pytest.mark.parametrize("layout", LAYOUTS)
def test_headroom_pfet_magnitudes(tmp_path, layout):
    devices = [("m.xn", 0.25, 0.2, 2e-5), ("m.xp", -0.25, -0.4, -2e-5), ("m.xq", -0.9, -0.2, -3e-5)]
    values, notes = figures(headroom(tmp_path, LAYOUTS[layout](devices)))
    assert values == {"margin_mv": pytest.approx(-150)}
    assert any(line.startswith("note: worst device m.xp ") for line in notes)


def test_headroom_idle_devices_not_counted(tmp_path):
    devices = [("m.xa", 0.3, 0.2, 2e-5), ("m.xoff", 0.1, 0.6, 5e-9), ("m.xedge", 0.1, 0.6, -10e-9)]
    values, _ = figures(headroom(tmp_path, show_columns(devices)))
    assert values == {"margin_mv": pytest.approx(100)}


def test_headroom_all_idle_prints_no_figure(tmp_path):
    values, notes = figures(headroom(tmp_path, show_columns([("m.xoff", 0.1, 0.6, 1e-9)])))
    assert not values and notes


@pytest.mark.parametrize("capture, worst", [("show_columns.txt", "m.xdut.x1.xm4.msky130"),
                                            ("show_altshow.txt", "m.xdut.x1.xm4.msky130_fd_pr__pfet_01v8_lvt")])
def test_headroom_real_ngspice_output(tmp_path, capture, worst):
    values, notes = figures(headroom(tmp_path, (CASES / capture).read_text()))
    assert values["margin_mv"] == pytest.approx((0.0923556 - 1.05609) * 1e3)
    assert any(line.startswith(f"note: worst device {worst} margin") for line in notes)


def test_headroom_file_argument(tmp_path):
    (tmp_path / "op.txt").write_text(show_single(UNEQUAL))
    values, _ = figures(run("headroom", tmp_path, "op.txt"))
    assert values == {"margin_mv": pytest.approx(80)}


@pytest.mark.parametrize("line", ["         gm <<NAN, error = 1>>", "         gm ?????????", "just some text"])
@pytest.mark.parametrize("layout", LAYOUTS)
def test_headroom_unparsed_line_fails(tmp_path, layout, line):
    lines = LAYOUTS[layout](UNEQUAL[:2]).splitlines()
    lines.insert(4, line)
    done = headroom(tmp_path, "\n".join(lines) + "\n")
    assert done.returncode != 0 and "=" not in done.stdout


@pytest.mark.parametrize("layout", LAYOUTS)
def test_headroom_missing_parameter_fails(tmp_path, layout):
    text = "\n".join(line for line in LAYOUTS[layout](UNEQUAL[:2]).splitlines() if not line.lstrip().startswith("vdsat"))
    done = headroom(tmp_path, text + "\n")
    assert done.returncode != 0 and "=" not in done.stdout


SECTION = [("m.xdut.xa.m1", 0.32, 0.2, 2e-5), ("m.xdut.xb.m1", 0.28, 0.2, 2e-5), ("m.xload.xb.m1", 0.1, 0.2, 2e-5),
           ("m.xdut.xdac.xms1.m1", 0.001, 0.5, 1e-6)]
SELECT = ["--prefix", "m.xdut.", "--switch", "*.xdac.xms?.*"]


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_prefix_and_switches(tmp_path, order):
    values, notes = figures(headroom(tmp_path, show_single(SECTION[::order]), *SELECT))
    assert values == {"margin_mv": pytest.approx(80)}
    assert any(line.startswith("note: worst device m.xdut.xb.m1 margin 80.0 mV, 2 of 3") for line in notes)
    assert any("1 switch devices left out" in line for line in notes)
    listed = (tmp_path / "headroom.txt").read_text()
    assert "m.xload" not in listed and "m.xdut.xdac.xms1.m1 switch" in listed


def test_headroom_switch_counted_without_pattern(tmp_path):
    values, _ = figures(headroom(tmp_path, show_single(SECTION), "--prefix", "m.xdut."))
    assert values == {"margin_mv": pytest.approx(-499)}


@pytest.mark.parametrize("arguments", [["--prefix", "m.xnone."], [*SELECT, "--switch", "*.xdac.xmq?.*"]])
def test_headroom_selection_that_matches_nothing_fails(tmp_path, arguments):
    done = headroom(tmp_path, show_single(SECTION), *arguments)
    assert done.returncode != 0 and "=" not in done.stdout


def test_headroom_selection_on_cut_names_fails(tmp_path):
    devices = [(name + ".msky130_fd_pr__nfet_01v8", *numbers) for name, *numbers in SECTION]
    done = headroom(tmp_path, show_columns(devices), *SELECT)
    assert done.returncode != 0 and "altshow" in done.stderr

def show_sized(devices):
    lines = []
    for name, vds, vdsat, current, width, length in devices:
        lines += [f"{name}:", f"    {'model':<19}= x:plowvt_model.35"]
        lines += [f"{key:>11} {value: 21.6g}" for key, value in
                  zip(("vds", "vdsat", "id", "w", "l"), (vds, vdsat, current, width * 1e-6, length * 1e-6))]
    return "\n".join(lines) + "\n"


EXTRACTED = [("m.xdut.x12.msky130_fd_pr__pfet_01v8", 0.32, 0.2, 2e-5, 5.0, 4.0),
             ("m.xdut.x7.msky130_fd_pr__pfet_01v8_lvt", 0.001, 0.5, 1e-6, 0.84, 0.35),
             ("m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt", 0.29, 0.2, 2e-5, 0.84, 0.5),
             ("m.xload.x7.msky130_fd_pr__pfet_01v8_lvt", 0.001, 0.5, 1e-6, 0.84, 0.35)]


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_switches_by_size(tmp_path, order):
    done = headroom(tmp_path, show_sized(EXTRACTED[::order]), "--prefix", "m.xdut.", "--switch-size", "0.84x0.35")
    values, notes = figures(done)
    assert values == {"margin_mv": pytest.approx(90)}
    assert any("1 switch devices left out" in line for line in notes)
    assert "m.xdut.x7.msky130_fd_pr__pfet_01v8_lvt switch" in (tmp_path / "headroom.txt").read_text()


def test_headroom_size_of_another_length_is_counted(tmp_path):
    values, _ = figures(headroom(tmp_path, show_sized(EXTRACTED), "--prefix", "m.xdut.", "--switch-size", "0.84x0.5"))
    assert values == {"margin_mv": pytest.approx(-499)}


@pytest.mark.parametrize("given", ["0.42x0.15", "0.35x0.84"])
def test_headroom_size_that_matches_nothing_fails(tmp_path, given):
    done = headroom(tmp_path, show_sized(EXTRACTED), "--prefix", "m.xdut.", "--switch-size", given)
    assert done.returncode != 0 and "=" not in done.stdout


@pytest.mark.parametrize("given", ["0.84", "0.84x", "wide", "0x0.35", "-0.84x0.35"])
def test_headroom_garbled_size_fails(tmp_path, given):
    done = headroom(tmp_path, show_sized(EXTRACTED), "--switch-size", given)
    assert done.returncode != 0 and "=" not in done.stdout


def test_headroom_size_without_w_and_l_fails(tmp_path):
    done = headroom(tmp_path, show_single(SECTION), "--prefix", "m.xdut.", "--switch-size", "0.84x0.35")
    assert done.returncode != 0 and "w and l" in done.stderr


# unreadable inputs

def good_inputs(folder):
    tran_case(folder)
    write_wave(folder / "startup_a.dat", settling_wave(10e-6, 2e-6))
    write_wave(folder / "startup_b.dat", settling_wave(40e-6, 1e-6))
    (folder / "show.txt").write_text(show_columns(UNEQUAL))


SCRIPTS = {"tran": ("tran.dat", []), "startup": ("startup_b.dat", ["--ramp-end-a", "10e-6", "--ramp-end-b", "40e-6"]),
           "headroom": ("show.txt", [])}


def spoil(path, damage):
    lines = path.read_text().splitlines()
    words = lines[5].split()
    if damage == "missing":
        path.unlink()
        return
    if damage == "empty":
        lines = []
    elif damage == "garbled":
        lines[5] = " ".join([words[0], "1.2.3", *words[2:]])
    elif damage == "short row":
        lines[5] = " ".join(words[:-1])
    elif damage == "nan":
        lines[5] = " ".join([words[0], "nan", *words[2:]])
    path.write_text("".join(line + "\n" for line in lines))


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short row", "nan"])
@pytest.mark.parametrize("script", SCRIPTS)
def test_unreadable_input_fails(tmp_path, script, damage):
    good_inputs(tmp_path)
    name, arguments = SCRIPTS[script]
    assert figures(run(script, tmp_path, *arguments))[0]
    spoil(tmp_path / name, damage)
    done = run(script, tmp_path, *arguments)
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("script", SCRIPTS)
def test_no_run_folder_fails(tmp_path, script):
    done = run(script, tmp_path / "absent", *SCRIPTS[script][1])
    assert done.returncode != 0 and "=" not in done.stdout


def test_missing_column_fails(tmp_path):
    time, iin = stimulus()
    write_wave(tmp_path / "tran.dat", {"time": time, "iin": iin, "iout": -iin})
    done = run("tran", tmp_path)
    assert done.returncode != 0 and "iref" in done.stderr
