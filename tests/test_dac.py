import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac.sp"
INCLUDES = (".include circuit/eucaph_bias.spice", ".include circuit/eucaph_trimdac.spice")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NAMES = {"min_step_na", "lsb_na", "range_pos_na", "range_neg_na"}

# behavioural stand-ins for the bias and the dac, not product; the dac's current
# goes into n for a positive code and into p for a negative one
PINS = """\
.param offset=0 lsb_up=55n lsb_down=55n
.subckt eucaph_bias vbn vbp vcn vcp iref vdd vss
rbias vbn vss 100k
rref iref vss 1meg
.ends
.subckt eucaph_trimdac outn outp iref trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
bmagnitude magnitude vss v=16*u(v(trim4,vss)-v(vdd,vss)/2) + 8*u(v(trim3,vss)-v(vdd,vss)/2)
+ + 4*u(v(trim2,vss)-v(vdd,vss)/2) + 2*u(v(trim1,vss)-v(vdd,vss)/2) + u(v(trim0,vss)-v(vdd,vss)/2)
bcode code vss v=v(magnitude,vss)*(1-2*u(v(trim5,vss)-v(vdd,vss)/2))
"""

LINEAR = PINS + """\
bn vss outn i=offset + (v(code,vss) > 0 ? v(code,vss)*lsb_up : 0)
bp vss outp i=(v(code,vss) < 0 ? -v(code,vss)*lsb_down : 0)
.ends
"""

# the current dips by a set amount at one code
GLITCH = PINS + """\
bn vss outn i=55n*v(code,vss) - (abs(v(code,vss)-glitch_code) < 0.5 ? glitch : 0)
rp outp vss 1meg
.ends
"""

# no operating point at code 5
STUCK = PINS + """\
bn vss outn i=55n*v(code,vss)
rp outp vss 1meg
bstuck stuck vss i=(abs(v(code,vss)-5) < 0.5) ? sqrt(v(stuck,vss)-5) : 0
rstuck stuck vss 1k
.ends
"""


def run_deck(folder, top_lines):
    title, body = DECK.read_text().split("\n", 1)
    for line in INCLUDES:
        assert line + "\n" in body
        body = body.replace(line + "\n", "")
    deck = folder / "dac.sp"
    deck.write_text("\n".join([title, ".param vdd=1.8", *top_lines, body]))
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=folder,
        env={**os.environ, "HOME": str(folder)},
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result, result.stdout + result.stderr


def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in NAMES:
            values[match.group(1)] = float(match.group(2))
    return values


def run_standin(folder, **parameters):
    result, output = run_subcircuit(folder, LINEAR, **parameters)
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    values = figures(output)
    assert set(values) == NAMES, output
    return values


def run_subcircuit(folder, text, **parameters):
    netlist = folder / "top.spice"
    netlist.write_text(text)
    lines = [f".include {netlist}"] + [f".param {name}={value}" for name, value in parameters.items()]
    return run_deck(folder, lines)


# known answers

def test_linear_dac(tmp_path):
    values = run_standin(tmp_path, offset="300n", lsb_up="55n", lsb_down="55n")
    assert values["min_step_na"] == pytest.approx(55, abs=0.01)
    assert values["lsb_na"] == pytest.approx(55, abs=0.01)
    assert values["range_pos_na"] == pytest.approx(1705, abs=0.1)
    assert values["range_neg_na"] == pytest.approx(1705, abs=0.1)


@pytest.mark.parametrize(
    "lsb_up, lsb_down, step, positive, negative",
    [("50n", "58n", 50, 1550, 1798), ("58n", "45n", 45, 1798, 1395)],
    ids=["up_smaller", "down_smaller"],
)
def test_unequal_halves(tmp_path, lsb_up, lsb_down, step, positive, negative):
    values = run_standin(tmp_path, lsb_up=lsb_up, lsb_down=lsb_down)
    assert values["min_step_na"] == pytest.approx(step, abs=0.01)
    assert values["range_pos_na"] == pytest.approx(positive, abs=0.1)
    assert values["range_neg_na"] == pytest.approx(negative, abs=0.1)
    assert values["lsb_na"] == pytest.approx((positive + negative) / 62, abs=0.01)


def test_falling_dac_is_negative(tmp_path):
    values = run_standin(tmp_path, lsb_up="-55n", lsb_down="-55n")
    assert values["min_step_na"] == pytest.approx(-55, abs=0.01)
    assert values["range_pos_na"] == pytest.approx(-1705, abs=0.1)
    assert values["range_neg_na"] == pytest.approx(-1705, abs=0.1)


@pytest.mark.parametrize(
    "code, dip, step",
    [(16, "80n", -25), (-16, "120n", -65), (1, "100n", -45)],
)
def test_one_step_backwards(tmp_path, code, dip, step):
    result, output = run_subcircuit(tmp_path, GLITCH, glitch_code=code, glitch=dip)
    assert result.returncode == 0, output
    values = figures(output)
    assert values["min_step_na"] == pytest.approx(step, abs=0.01)
    assert values["lsb_na"] == pytest.approx(55, abs=0.01)


# failures

def test_failed_operating_point(tmp_path):
    result, output = run_subcircuit(tmp_path, STUCK)
    assert figures(output) == {}
    assert "Error: 62 of 63 operating points solved" in output
    assert "Transient op" not in output


def test_missing_dac(tmp_path):
    result, output = run_subcircuit(tmp_path, "* no trim dac here\n")
    assert figures(output) == {}
    assert "error" in output.lower()
