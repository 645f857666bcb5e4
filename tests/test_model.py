import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from support import ROOT, load_bench

sys.path.insert(0, str(ROOT / "model"))
import eucaph_model  # noqa: E402
from eucaph_model import Core, ModelError, Section  # noqa: E402

bench = load_bench("model")

R = 50e3
C = 20e-12
F0 = 1 / (2 * math.pi * R * C)


# known answers

def test_infinite_gain_is_the_ideal_all_pass():
    section = Section(R, C)
    for frequency in (1e3, 50e3, F0, 400e3, 1e6):
        s = 2j * math.pi * frequency
        ideal = (1 / R - s * C) / (1 / R + s * C)
        assert abs(section.transfer(frequency) - ideal) < 1e-12


def test_infinite_gain_f90_is_one_over_2_pi_r_c():
    assert Section(R, C).f90() == pytest.approx(F0, rel=1e-9)
    assert Section(R, C).flatness_db() < 1e-9


def test_finite_gbw_phase_by_hand():
    # at f0 the all-pass gives -90 degrees and 1 / (1 + j f / gbw) another -atan(0.01)
    section = Section(R, C, Core(gbw=100 * F0))
    assert section.phase_deg(F0) == pytest.approx(-90.5729, abs=1e-3)
    # at 2 f0: -2 atan(2) - atan(0.02)
    assert section.phase_deg(2 * F0) == pytest.approx(-128.0159, abs=1e-3)


def test_finite_gbw_f90_by_hand():
    # 2 atan(x) + atan(x / 100) = 90 degrees, solved apart from the model
    low, high = 0.5, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if 2 * math.atan(middle) + math.atan(middle / 100) < math.pi / 2:
            low = middle
        else:
            high = middle
    assert low == pytest.approx(0.990148, abs=1e-5)
    assert Section(R, C, Core(gbw=100 * F0)).f90() / F0 == pytest.approx(low, rel=1e-6)


def test_finite_gain_with_gbw_matches_the_integrator_above_the_dominant_pole():
    integrator = Section(R, C, Core(gbw=100 * F0))
    finite = Section(R, C, Core(gain=10 ** (80 / 20), gbw=100 * F0))
    assert finite.f90() == pytest.approx(integrator.f90(), rel=1e-4)


def test_node_x_capacitance_lowers_f90_by_half_its_ratio():
    # a small capacitance at X lags the phase at f0 by about cx / (2 C) radians
    section = Section(R, C, cx=0.2e-12)
    assert section.f90() / F0 - 1 == pytest.approx(-0.2e-12 / (2 * C), rel=0.05)


def test_input_resistance_at_n_adds_to_r():
    section = Section(R, C, Core(rin_n=100.0))
    assert section.transfer(0.01) == pytest.approx(1.0, abs=1e-6)
    assert section.f90() < F0


def test_resistor_noise_gain_is_zero_at_dc_and_two_at_high_frequency():
    section = Section(R, C)
    assert section.resistor_noise_gain(1.0) < 1e-4
    assert section.resistor_noise_gain(F0) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert section.resistor_noise_gain(1e9) == pytest.approx(2, rel=1e-4)


def test_resistor_noise_at_f0():
    expected = 1e12 * math.sqrt(4 * 1.380649e-23 * 300.15 / R) * math.sqrt(2)
    assert Section(R, C).resistor_noise_pa(F0, 27) == pytest.approx(expected, rel=1e-9)


def test_f90_spread_follows_r_and_c():
    spread = eucaph_model.f90_spread(Section(R, C), {"low": (0.9 * R, 0.9 * C), "high": (1.1 * R, 1.1 * C)})
    assert spread["low"] == pytest.approx(F0 / 0.81, rel=1e-9)
    assert spread["high"] == pytest.approx(F0 / 1.21, rel=1e-9)


def test_phase_that_never_reaches_minus_90_is_refused():
    with pytest.raises(ModelError, match="does not cross"):
        Section(R, C, Core(gbw=1e3)).f90()


# trim with a measured dac

def ideal_dac(lsb):
    return {code: code * lsb for code in range(-31, 32)}


def test_trim_picks_the_nearest_code():
    code, residual = eucaph_model.trim(-520e-9, ideal_dac(55e-9))
    assert code == 9
    assert residual == pytest.approx(-520e-9 + 495e-9)


def test_trim_stops_at_the_end_of_the_range():
    code, residual = eucaph_model.trim(2e-6, ideal_dac(55e-9))
    assert code == -31
    assert residual == pytest.approx(2e-6 - 31 * 55e-9)


def test_largest_step_sees_the_major_carry():
    dac = ideal_dac(55e-9)
    for code in range(16, 32):
        dac[code] += 20e-9
    assert eucaph_model.largest_step(dac) == pytest.approx(75e-9)
    assert eucaph_model.lsb(dac) == pytest.approx((31 * 55e-9 + 20e-9 + 31 * 55e-9) / 62)


def test_dac_table_is_taken_from_code_zero():
    figures = {}
    for code in range(-31, 32):
        key = f"{abs(code)}{int(code < 0)}"
        figures[f"n_{key}"] = 1e-6 + max(code, 0) * 55e-9
        figures[f"p_{key}"] = 1e-6 + max(-code, 0) * 55e-9
    table = bench.dac_table(figures)
    assert table[0] == 0
    assert table[31] == pytest.approx(31 * 55e-9)
    assert table[-31] == pytest.approx(-31 * 55e-9)


# block figures

def test_block_figures_are_read():
    figures = bench.read_figures(["figure gbw 1.52E+07", "gbw = 1.52e7", "figure rin_p 35.3"], ("gbw", "rin_p"), "core")
    assert figures == {"gbw": 1.52e7, "rin_p": 35.3}


@pytest.mark.parametrize("lines, message", [
    (["figure gbw 1.5e7"], "no figure rin_p"),
    (["figure gbw 1.5e7", "figure rin_p"], "no figure rin_p"),
    (["figure gbw 1.5e7", "figure rin_p 3x5"], "garbled figure line"),
    (["figure gbw nan", "figure rin_p 35"], "gbw is not finite"),
    (["figure gbw 1.5e7", "figure rin_p 35", "figure rin_p 36"], "rin_p printed twice"),
    (["figure gbw 1.5e7", "figure rin_p 35", "Error: gbw: no such vector"], "Error"),
    (["figure gbw 1.5e7", "figure rin_p 35", "Note: Transient op started"], "Transient op"),
])
def test_missing_or_garbled_block_figures_fail(lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_figures(lines, ("gbw", "rin_p"), "core")


def test_second_pole_from_the_phase_at_gbw():
    # -90 from the dominant pole and -45 more put the second pole at gbw
    assert bench.second_pole(15e6, 180.0, 45.0) == pytest.approx(15e6)
    assert bench.second_pole(15e6, 0.0, -135.0) == pytest.approx(15e6)
    assert bench.second_pole(15e6, 0.0, -80.0) == math.inf


@pytest.mark.parametrize("conductance, capacitance, message", [
    (0.0, 95e-15, "conductance reads 0 S"),
    (-5e-8, 95e-15, "not positive"),
    (5e-8, -1e-15, "capacitance reads -1e-15 F, negative"),
])
def test_output_admittance_of_outc_must_be_passive(conductance, capacitance, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.check_output_admittance(conductance, capacitance)
    bench.check_output_admittance(5e-8, 95e-15)


def test_wire_load_on_iin(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt eucaph_core inp iin vss\nc1 iin vss 1p\n.ends\n"
                       ".subckt eucaph iin iout vss\nCw0 iin vss 5e-14\nCw1 p iin 50f\nCw2 p vss 1p\n"
                       "cextra iin vss 0.1p\nxc1 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14\n.ends\n")
    assert bench.wire_load(netlist) == pytest.approx(200e-15)


def test_wire_load_of_a_schematic_without_wiring_is_zero(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt eucaph iin iout vss\nxr iin n vss sky130_fd_pr__res_high_po w=1 l=152.7\n.ends\n")
    assert bench.wire_load(netlist) == 0


@pytest.mark.parametrize("text, message", [
    (".subckt eucaph iin vss\ncw iin vss 5xf\n.ends\n", "garbled capacitor"),
    (".subckt eucaph iin vss\ncw iin vss\n.ends\n", "garbled capacitor"),
    (".subckt eucaph iin vss\ncw iin vss nan\n.ends\n", "garbled capacitor"),
    (".subckt eucaph_core iin vss\ncw iin vss 5f\n.ends\n", "no subcircuit eucaph"),
])
def test_wire_load_refuses_garbled_netlists(tmp_path, text, message):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.wire_load(netlist)


def test_header_without_passive_corner_files_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(bench.BenchError, match="no resistor and capacitor corner"):
        bench.passive_header(header, "r_high_c_low")


def test_passive_header_swaps_both_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include x/parameters_res_nom.spice\n.include x/parameters_cap_nom.spice\n"
                      ".include x/rescap/res_typical__cap_typical.spice\n"
                      ".include x/rescap/res_typical__cap_typical__lin.spice\n")
    text = bench.passive_header(header, "r_high_c_low")
    assert "parameters_res_high.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_high__cap_low.spice" in text and "rescap/res_high__cap_low__lin.spice" in text


def test_bench_fails_when_ngspice_reports_an_error(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector gbw'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    environment = {**os.environ, "PATH": f"{fake}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "model: model_core: Error: no such vector gbw" in done.stderr
    assert done.stdout == ""
