from pathlib import Path

import numpy as np
import pytest
from support import figures, run_post

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 10e-6
STEPS = np.arange(11) * 0.5e-6
OFFSET = 30e-9

# name, vds at iin = 0, vds change per uA, vdsat, id
DEVICES = [("xdut.xcore.xoutput.xmkc.msky130_fd_pr__pfet_01v8_lvt", 0.20, -0.01, 0.10, -1.4e-5),
           ("xdut.xcore.xoutput.xmcn.msky130_fd_pr__nfet_01v8", 0.60, 0.01, 0.06, 1.4e-5),
           ("xdut.xcore.xoutput.xmxn.msky130_fd_pr__nfet_01v8_lvt", 0.15, 0.0, 0.07, 1.5e-5)]


def column_names(devices):
    names = ["i-sweep", "i(vprobe)", "v(xdut.p)", "v(ldin)"]
    for name, *_ in devices:
        names += [f"@m.{name}[{key}]" for key in ("id", "vds", "vdsat")]
    return names


def columns(iin, iout, devices):
    values = [iin, iout, np.full_like(iin, 1.17), 1.17 + 50e3 * iin]
    for _, vds, slope, vdsat, current in devices:
        values += [np.full_like(iin, current), vds + slope * iin * 1e6, np.full_like(iin, vdsat)]
    return values


def write(path, names, values):
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*values)]
    path.write_text("\n".join(lines) + "\n")


def sweeps(folder, gain=1.0, bend=0.0, devices=DEVICES, offset_down=0.0):
    for name, sign, offset in (("window_up.dat", 1, 0.0), ("window_down.dat", -1, offset_down)):
        iin = sign * STEPS
        iout = OFFSET + offset + gain * iin - bend * np.maximum(iin, 0) ** 2 / 5e-6
        write(folder / name, column_names(devices), columns(iin, iout, devices))


def run(folder, *arguments):
    return run_post("window", folder, *arguments)


def failed(done):
    return done.returncode != 0 and "=" not in done.stdout


def test_window_known_error_and_margin(tmp_path):
    sweeps(tmp_path, bend=0.04)
    values, notes = figures(run(tmp_path))
    assert values["err_pct"] == pytest.approx(2, rel=1e-6)
    assert values["margin_mv"] == pytest.approx(50, abs=1e-6)
    assert any("xmkc" in line and "iin = 5 uA" in line for line in notes)
    assert any("from 0.920 to 1.420 V" in line for line in notes)


def test_window_offset_is_removed(tmp_path):
    sweeps(tmp_path)
    values, _ = figures(run(tmp_path))
    assert values["err_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gain, expected", [(-1.0, 100), (0.5, 25)])
def test_window_wrong_sign_or_gain_shows(tmp_path, gain, expected):
    sweeps(tmp_path, gain=gain)
    values, _ = figures(run(tmp_path))
    assert values["err_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_window_worst_device_in_either_order(tmp_path, order):
    devices = [DEVICES[1], DEVICES[2]][::order]
    sweeps(tmp_path, devices=devices)
    values, notes = figures(run(tmp_path))
    assert values["margin_mv"] == pytest.approx(80, abs=1e-6)
    assert any("worst device m.xdut.xcore.xoutput.xmxn" in line for line in notes)


def test_window_idle_device_not_counted(tmp_path):
    idle = ("xdut.xcore.xoutput.xmoff.msky130_fd_pr__nfet_01v8", 0.01, 0.0, 0.3, 5e-9)
    sweeps(tmp_path, devices=[*DEVICES, idle])
    values, notes = figures(run(tmp_path))
    assert values["margin_mv"] == pytest.approx(50, abs=1e-6)
    assert any("3 of 4 devices" in line for line in notes)


def test_window_sweeps_from_different_points_fail(tmp_path):
    sweeps(tmp_path, offset_down=0.2e-6)
    assert failed(run(tmp_path))


def test_window_one_sided_sweep_fails(tmp_path):
    sweeps(tmp_path)
    assert failed(run(tmp_path, "window_up.dat"))


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short row", "nan"])
def test_window_unreadable_input_fails(tmp_path, damage):
    sweeps(tmp_path)
    assert figures(run(tmp_path))[0]
    path = tmp_path / "window_down.dat"
    lines = path.read_text().splitlines()
    words = lines[4].split()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "empty":
            lines = []
        elif damage == "garbled":
            lines[4] = " ".join([words[0], "1.2.3", *words[2:]])
        elif damage == "short row":
            lines[4] = " ".join(words[:-1])
        elif damage == "nan":
            lines[4] = " ".join([words[0], "nan", *words[2:]])
        path.write_text("".join(line + "\n" for line in lines))
    assert failed(run(tmp_path))


@pytest.mark.parametrize("old, new", [("i(vprobe)", "i(vother)"), ("[vdsat]", "[vgs]")])
def test_window_missing_column_fails(tmp_path, old, new):
    sweeps(tmp_path)
    for name in ("window_up.dat", "window_down.dat"):
        path = tmp_path / name
        path.write_text(path.read_text().replace(old, new, 1))
    done = run(tmp_path)
    assert failed(done) and ("i(vprobe)" in done.stderr or "vdsat" in done.stderr)


def test_window_no_run_folder_fails(tmp_path):
    assert failed(run(tmp_path / "absent"))
