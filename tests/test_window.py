from pathlib import Path

import numpy as np
import pytest
from support import figures, run_post

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 10e-6
STEPS = np.arange(11) * 0.5e-6
OFFSET = 30e-9

# name, vds at iin = 0, vds change per uA, vdsat, id
DEVICES = [("m.xdut.xcore.xoutput.xmkc.msky130_fd_pr__pfet_01v8_lvt", 0.20, -0.01, 0.10, -1.4e-5),
           ("m.xdut.xcore.xoutput.xmcn.msky130_fd_pr__nfet_01v8", 0.60, 0.01, 0.06, 1.4e-5),
           ("m.xdut.xcore.xoutput.xmxn.msky130_fd_pr__nfet_01v8_lvt", 0.15, 0.0, 0.07, 1.5e-5)]

# outside the section under test, with a margin of -250 mV
OUTSIDE = [("m.xload.xcore.xoutput.xmkc.msky130_fd_pr__pfet_01v8_lvt", 0.05, 0.0, 0.3, -1.4e-5),
           ("m.xload.xmt.msky130_fd_pr__pfet_01v8", -0.05, 0.0, -0.3, -2e-5)]


def write(path, names, values):
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*values)]
    path.write_text("\n".join(lines) + "\n")


# the altshow layout of show m : vds vdsat id
def show(level, devices):
    lines = []
    for name, vds, slope, vdsat, current in devices:
        lines += [f"{name}:", f"    {'model':<19}= x:nshort_model.29"]
        numbers = (vds + slope * level * 1e6, vdsat, current)
        lines += [f"{key:>11} {value: 21.6g}" for key, value in zip(("vds", "vdsat", "id"), numbers)]
    return "\n".join(lines) + "\n"


def label(level):
    return "0" if level == 0 else f"{level * 1e6:g}u"


def sweeps(folder, gain=1.0, bend=0.0, devices=DEVICES, offset_down=0.0, op_shift=0.0):
    for name, sign, offset in (("window_up.dat", 1, 0.0), ("window_down.dat", -1, offset_down)):
        iin = sign * STEPS
        iout = OFFSET + offset + gain * iin - bend * np.maximum(iin, 0) ** 2 / 5e-6
        write(folder / name, ["i-sweep", "i(vprobe)", "v(xdut.p)", "v(ldin)"],
              [iin, iout, np.full_like(iin, 1.17), 1.17 + 50e3 * iin])

        for level, current in zip(iin, iout):
            shift = op_shift if level == 3e-6 else 0.0
            (folder / f"window_op_{label(level)}.txt").write_text(
                f"@isrc[dc] = {level:.9e}\ni(vprobe) = {current + shift:.9e}\n")
            (folder / f"window_show_{label(level)}.txt").write_text(show(level, [*OUTSIDE, *devices]))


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

    listed = {float(line.split()[0]): line.split()[-1] for line in (tmp_path / "window.txt").read_text().splitlines()[1:]}
    assert len(listed) == 21
    assert listed[5].startswith("m.xdut.xcore.xoutput.xmkc.") and listed[-5].startswith("m.xdut.xcore.xoutput.xmxn.")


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
    idle = ("m.xdut.xcore.xoutput.xmoff.msky130_fd_pr__nfet_01v8", 0.01, 0.0, 0.3, 5e-9)
    sweeps(tmp_path, devices=[*DEVICES, idle])
    values, notes = figures(run(tmp_path))
    assert values["margin_mv"] == pytest.approx(50, abs=1e-6)
    assert any("3 of 4 devices" in line for line in notes)


def test_window_section_under_test_counted_alone(tmp_path):
    devices = [("m.xdut.xcore.x17.msky130_fd_pr__nfet_01v8_lvt", 0.15, 0.0, 0.09, 1e-5),
               ("m.xdut.xcore.x4.msky130_fd_pr__pfet_01v8_lvt", -0.7, 0.0, -0.2, -1e-5),
               ("m.xload.xcore.x17.msky130_fd_pr__nfet_01v8_lvt", 0.05, 0.0, 0.09, 1e-5)]
    sweeps(tmp_path, devices=devices)
    values, notes = figures(run(tmp_path))
    assert values["margin_mv"] == pytest.approx(60, abs=1e-6)
    assert any("worst device m.xdut.xcore.x17.msky130_fd_pr__nfet_01v8_lvt" in line for line in notes)
    assert any("2 of 2 devices" in line for line in notes)
    assert "xload" not in (tmp_path / "window.txt").read_text()


def test_window_sweeps_from_different_points_fail(tmp_path):
    sweeps(tmp_path, offset_down=0.2e-6)
    assert failed(run(tmp_path))


def test_window_one_sided_sweep_fails(tmp_path):
    sweeps(tmp_path)
    assert failed(run(tmp_path, "window_up.dat"))


@pytest.mark.parametrize("shift, agrees", [(0.5e-9, True), (-0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_window_op_that_disagrees_with_the_sweep_fails(tmp_path, shift, agrees):
    sweeps(tmp_path, op_shift=shift)
    done = run(tmp_path)
    if agrees:
        assert any("within 0.5 nA" in line for line in figures(done)[1])
    else:
        assert failed(done) and "iin = 3 uA" in done.stderr


@pytest.mark.parametrize("name", ["window_show_2.5u.txt", "window_show_-5u.txt", "window_op_1u.txt"])
def test_window_missing_op_or_show_file_fails(tmp_path, name):
    sweeps(tmp_path)
    (tmp_path / name).unlink()
    assert failed(run(tmp_path))


def test_window_op_off_the_sweep_fails(tmp_path):
    sweeps(tmp_path)
    (tmp_path / "window_op_7u.txt").write_text("@isrc[dc] = 7.000000000e-06\ni(vprobe) = 7.000000000e-06\n")
    assert failed(run(tmp_path))


def test_window_show_without_section_devices_fails(tmp_path):
    sweeps(tmp_path)
    (tmp_path / "window_show_-1.5u.txt").write_text(show(-1.5e-6, OUTSIDE))
    done = run(tmp_path)
    assert failed(done) and "m.xdut." in done.stderr


def test_window_core_devices_that_change_between_points_fail(tmp_path):
    sweeps(tmp_path)
    (tmp_path / "window_show_4u.txt").write_text(show(4e-6, [*OUTSIDE, *DEVICES[:2]]))
    assert failed(run(tmp_path))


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


@pytest.mark.parametrize("text", ["", "@isrc[dc] = 1.000000000e-06\n", "@isrc[dc] = 1.000000000e-06\ni(vprobe) = nan\n",
                                  "@isrc[dc] = 1.000000000e-06\ni(vprobe) = 1.0e-06\nError: no such vector\n"])
def test_window_unreadable_op_fails(tmp_path, text):
    sweeps(tmp_path)
    (tmp_path / "window_op_1u.txt").write_text(text)
    assert failed(run(tmp_path))


def test_window_missing_column_fails(tmp_path):
    sweeps(tmp_path)
    for name in ("window_up.dat", "window_down.dat"):
        path = tmp_path / name
        path.write_text(path.read_text().replace("i(vprobe)", "i(vother)", 1))
    done = run(tmp_path)
    assert failed(done) and "i(vprobe)" in done.stderr


def test_window_missing_device_parameter_fails(tmp_path):
    sweeps(tmp_path)
    path = tmp_path / "window_show_0.5u.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "vdsat" not in line))
    done = run(tmp_path)
    assert failed(done) and "vdsat" in done.stderr


def test_window_no_run_folder_fails(tmp_path):
    assert failed(run(tmp_path / "absent"))


def sized_show(level, devices):
    lines = []
    for name, vds, slope, vdsat, current, width, length in devices:
        lines += [f"{name}:", f"    {'model':<19}= x:plowvt_model.35"]
        numbers = (vds + slope * level * 1e6, vdsat, current, width * 1e-6, length * 1e-6)
        lines += [f"{key:>11} {value: 21.6g}" for key, value in zip(("vds", "vdsat", "id", "w", "l"), numbers)]
    return "\n".join(lines) + "\n"


FLAT = [("m.xdut.x17.msky130_fd_pr__nfet_01v8_lvt", 0.15, 0.0, 0.09, 1e-5, 5.63, 0.5),
        ("m.xdut.x40.msky130_fd_pr__pfet_01v8_lvt", 0.001, 0.0, 0.5, 1e-6, 0.84, 0.35),
        ("m.xload.x17.msky130_fd_pr__nfet_01v8_lvt", 0.05, 0.0, 0.09, 1e-5, 5.63, 0.5)]


@pytest.mark.parametrize("order", [1, -1])
def test_window_switches_of_a_flat_extraction_left_out_by_size(tmp_path, order):
    sweeps(tmp_path)
    for path in tmp_path.glob("window_show_*.txt"):
        level = 0.0 if path.stem.endswith("_0") else float(path.stem.split("_")[-1].rstrip("u")) * 1e-6
        path.write_text(sized_show(level, FLAT[::order]))
    values, notes = figures(run(tmp_path, "--switch-size", "0.84x0.35"))
    assert values["margin_mv"] == pytest.approx(60)
    assert any("worst device m.xdut.x17.msky130_fd_pr__nfet_01v8_lvt" in line for line in notes)
    values, _ = figures(run(tmp_path))
    assert values["margin_mv"] == pytest.approx(-499)
