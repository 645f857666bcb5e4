import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from support import load_bench

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "offset_budget.py"


budget = load_bench("offset_budget")

# bsim4 stand-ins under the kit's names, so that delvto exists as in the kit
MODELS = """\
.param mc_mm_switch=0
.model standin_nmos nmos level=54
.model standin_pmos pmos level=54
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
msky130_fd_pr__pfet_01v8 d g s b standin_pmos w={w*1u} l={l*1u}
.ends
"""

# iout is the drain current of xm1p, and xm2n feeds only vdd
CELLS = """\
.subckt eucaph_input out vdd vss
vbias bias vss 1.0
xm1p out bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
xm2n vdd bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
.ends
"""

TOP = """\
.subckt eucaph iin iout ibias trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
vhold iin vss 0.9
rbias ibias vss 100k
xinput iout vdd vss eucaph_input
.ends
"""

REFERENCE_DECK = """\
stand-in transistor alone
.include {models}
vdd d 0 0.9
vg g 0 1.0
xm1p d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
.control
op
print @m.xm1p.msky130_fd_pr__nfet_01v8[gm] i(vdd)
alter @m.xm1p.msky130_fd_pr__nfet_01v8[delvto] = {delvto}
op
print i(vdd)
.endc
.end
"""


def run_script(folder, models=MODELS, cells=CELLS, top=TOP):
    files = {"header.spice": models + ".option seed=1\n.temp 27\n.param vdd=1.8\n", "cells.spice": cells, "top.spice": top}
    for name, text in files.items():
        (folder / name).write_text(text)
    run = folder / "run"
    run.mkdir()
    environment = {
        **os.environ,
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(run),
        "EUCAPH_TOP": str(folder / "top.spice"),
    }
    return subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def shifts(result):
    # device, gate step and kit step in nA, read from the right past the block name
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("xinput.")]
    return {words[0]: (float(words[-3]), float(words[-1])) for words in lines}


def reference(folder, delvto):
    # transconductance, and the change of drain current for a delvto step
    (folder / "models.spice").write_text(MODELS)
    deck = folder / "reference.sp"
    deck.write_text(REFERENCE_DECK.format(models=folder / "models.spice", delvto=delvto))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    gm = re.findall(r"\[gm\] = (\S+)", result.stdout)
    currents = re.findall(r"^i\(vdd\) = (\S+)", result.stdout, re.MULTILINE)
    assert len(gm) == 1 and len(currents) == 2, result.stdout
    return float(gm[0]), float(currents[0]) - float(currents[1])


# netlist copy

def test_copy_puts_a_source_on_every_gate():
    cells = budget.read_cells([CELLS, TOP])
    text, devices = budget.build_copy(cells)
    assert [device.path for device in devices] == ["xinput.xm1p", "xinput.xm2n"]
    assert "xinput iout vdd vss eucaph_input_budget" in text
    assert "vg_xm1p gate_xm1p bias 0" in text
    assert "xm1p out gate_xm1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=1" in text
    assert devices[0].source == "v.xdut.xinput.vg_xm1p"
    assert devices[0].transistor == "m.xdut.xinput.xm1p.msky130_fd_pr__nfet_01v8"


def test_copy_joins_continuation_lines():
    cells = budget.read_cells([CELLS.replace(" w=10 l=1", "\n+ w=10 l=1 $ two lines"), TOP])
    _, devices = budget.build_copy(cells)
    assert (devices[0].width, devices[0].length) == (10, 1)


def test_sigma_from_slope_and_area():
    device = budget.Device("xinput.xm1p", "eucaph_input", "xm1p", "sky130_fd_pr__pfet_01v8_lvt", 4, 1)
    assert device.sigma == pytest.approx(13.9e-3 / 2)
    assert device.kit_sigma == pytest.approx(10.89e-3 / 2)
    small = budget.Device("xinput.xm1p", "eucaph_input", "xm1p", "sky130_fd_pr__nfet_01v8", 1, 1)
    assert small.kit_sigma == pytest.approx(3.356e-3 * 1.056 * 1.21 * 1.055, rel=1e-3)


@pytest.mark.parametrize(
    "cells, message",
    [
        (CELLS.replace(" w=4 l=4", " l=4"), "no w"),
        (CELLS.replace(" w=4 l=4", " w=4 l=x"), "no number"),
        (CELLS.replace("w=4 l=4", "w=4 l=4 m=2"), "m=2"),
        (CELLS.replace("nfet_01v8 w=4", "nfet_g5v0d10v5 w=4"), "no mismatch slope"),
        (CELLS.replace("xm2n", "xm2q"), "belongs to no block"),
        (CELLS.replace("xm2n vdd bias vss vss", "xm2n vdd bias vss"), "four terminals"),
        (CELLS.replace(".ends\n", ""), ".subckt inside"),
    ],
    ids=["no_width", "garbled_length", "multiple", "unknown_model", "no_block", "three_terminals", "unterminated"],
)
def test_copy_refuses(cells, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.build_copy(budget.read_cells([cells, TOP]))


def test_copy_needs_the_top():
    with pytest.raises(budget.BudgetError, match="eucaph is not in"):
        budget.build_copy(budget.read_cells([CELLS]))


# blocks

@pytest.mark.parametrize(
    "cell, name, block",
    [
        ("eucaph_input", "xmdp", "input p cell"),
        ("eucaph_input", "xmsn", "input n cell"),
        ("eucaph_input", "xmc2p", "conveying mirrors"),
        ("eucaph_input", "xmkcn", "conveying mirrors"),
        ("eucaph_output", "xmoc", "outc copy"),
        ("eucaph_output", "xmcn", "outn half"),
        ("eucaph_output", "xmcp", "outp half"),
        ("eucaph_output", "xmsk", "output reference"),
        ("eucaph_trimdac", "xmu4_01", "dac"),
    ],
)
def test_block_of(cell, name, block):
    assert budget.block_of(cell, name) == block


def test_block_totals_add_in_quadrature():
    first = budget.Device("xcore.xoutput.xmon", "eucaph_output", "xmon", "sky130_fd_pr__nfet_01v8_lvt", 30, 1)
    second = budget.Device("xcore.xoutput.xmpn", "eucaph_output", "xmpn", "sky130_fd_pr__pfet_01v8", 60, 0.5)
    rows_in = [(first, 300e-9, 3e-9), (second, -400e-9, -4e-9)]
    for order in (rows_in, rows_in[::-1]):
        totals = budget.block_totals(order)
        assert totals["outn half"] == pytest.approx((500e-9, 5e-9))
        assert totals["outc copy"] == (0, 0)
        assert [line.split()[0] for line in budget.table(order)[1:]] == ["xcore.xoutput.xmpn", "xcore.xoutput.xmon"]


# ngspice replies

def test_current_read():
    reply = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "i(vprobe) = -2.5e-07"]
    assert budget.read_current(reply) == pytest.approx(-2.5e-7)


@pytest.mark.parametrize(
    "reply",
    [
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "i(vprobe) = 1.2e-0x"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "i(vprobe) = nan"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"],
        ["i(vprobe) = 1e-07"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "i(vprobe) = 1e-07", "i(vprobe) = 2e-07"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Error: no such vector vprobe#branch",
         "i(vprobe) = 1e-07"],
        ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Transient op finished successfully",
         "i(vprobe) = 1e-07"],
    ],
    ids=["garbled", "nan", "missing", "no_analysis", "twice", "error", "fallback"],
)
def test_current_refused(reply):
    with pytest.raises(budget.BudgetError):
        budget.read_current(reply)


def test_delvto_needs_every_device():
    _, devices = budget.build_copy(budget.read_cells([CELLS, TOP]))
    reply = ["@m.xdut.xinput.xm1p.msky130_fd_pr__nfet_01v8[delvto] = 1.5e-03"]
    with pytest.raises(budget.BudgetError, match="xinput.xm2n"):
        budget.read_delvto(reply, devices)
    reply.append("@m.xdut.xinput.xm2n.msky130_fd_pr__nfet_01v8[delvto] = -2e-04")
    assert budget.read_delvto(reply, devices) == pytest.approx([1.5e-3, -2e-4])


# script on the stand-in

def test_known_shift(tmp_path):
    result = run_script(tmp_path)
    values, table = figures(result), shifts(result)
    sigma = 3.4e-3 / math.sqrt(10)
    kit_sigma = budget.Device("xinput.xm1p", "eucaph_input", "xm1p", "sky130_fd_pr__nfet_01v8", 10, 1).kit_sigma
    gm, change = reference(tmp_path, kit_sigma)

    # a higher threshold takes drain current from iout, which i(vprobe) sees as a rise
    assert table["xinput.xm1p"][0] == pytest.approx(1e9 * gm * sigma, rel=0.02)
    assert table["xinput.xm1p"][1] == pytest.approx(-1e9 * change, rel=0.02)
    assert table["xinput.xm2n"] == pytest.approx((0, 0), abs=1e-3)
    assert values["sigma_input_p_cell_na"] == pytest.approx(1e9 * gm * sigma, rel=0.02)
    assert values["sigma_input_n_cell_na"] == pytest.approx(0, abs=1e-3)
    assert values["sigma_na"] == pytest.approx(values["sigma_input_p_cell_na"])
    assert values["offset_na"] == pytest.approx(values["nominal_na"])
    assert values["predicted_na"] == pytest.approx(values["nominal_na"])


def test_drawn_mismatch_is_predicted(tmp_path):
    # a delvto that follows the switch stands in for a draw
    models = MODELS.replace("mc_mm_switch=0", "mc_mm_switch=1").replace(
        "nfet_01v8 d g s b w=1 l=1\nmsky130_fd_pr__nfet_01v8 d g s b standin_nmos w={w*1u} l={l*1u}",
        "nfet_01v8 d g s b w=1 l=1 shift=0\nmsky130_fd_pr__nfet_01v8 d g s b standin_nmos w={w*1u} l={l*1u} "
        "delvto={shift*mc_mm_switch}",
    )
    result = run_script(tmp_path, models=models, cells=CELLS.replace("w=10 l=1", "w=10 l=1 shift=-2m"))
    values = figures(result)
    _, change = reference(tmp_path, -2e-3)
    assert values["offset_na"] - values["nominal_na"] == pytest.approx(-1e9 * change, rel=0.02)
    assert values["predicted_na"] - values["nominal_na"] == pytest.approx(-1e9 * change, rel=0.05)


def test_missing_transistor_fails(tmp_path):
    result = run_script(tmp_path, models=MODELS.replace("msky130_fd_pr__nfet_01v8 d g s b", "mother d g s b"))
    assert result.returncode != 0
    assert "offset_budget:" in result.stderr


def test_missing_mismatch_switch_fails(tmp_path):
    result = run_script(tmp_path, models=MODELS.replace(".param mc_mm_switch=0\n", ""))
    assert result.returncode != 0
    assert "mismatch not switched off" in result.stderr


def test_missing_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    environment = {**os.environ, "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_fingers_with_their_mult_share_one_draw():
    cells = budget.read_cells([CELLS.replace("w=4 l=4", "w=4 l=4 m=2 mult=2"), TOP])
    _, devices = budget.build_copy(cells)
    fingered = [device for device in devices if device.count == 2]
    single = budget.Device("xinput.xm2n", "eucaph_input", "xm2n", "sky130_fd_pr__nfet_01v8", 4, 4)
    assert len(fingered) == 1
    assert fingered[0].kit_sigma == pytest.approx(single.kit_sigma / 2 ** 0.5)


def test_fingers_without_their_mult_refused():
    with pytest.raises(budget.BudgetError, match="m=2 and mult=3"):
        budget.build_copy(budget.read_cells([CELLS.replace("w=4 l=4", "w=4 l=4 m=2 mult=3"), TOP]))
