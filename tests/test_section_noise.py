import math
from pathlib import Path

import pytest
from support import load_bench

CASES = Path(__file__).resolve().parent / "cases"

section_noise = load_bench("section_noise")
NoiseError = section_noise.NoiseError


def case(name):
    return (CASES / name).read_text()


def run_figures(log=None, sweep=None, temperature=27.0):
    return section_noise.figures(log or case("noise_run.log"), sweep or case("noise_flat.dat"), temperature)


# sweep and integration

def test_flat_spectrum_integrates_to_density_times_root_bandwidth():
    frequencies, densities = section_noise.read_sweep(case("noise_flat.dat"))
    assert len(frequencies) == 31
    total = section_noise.integrate(frequencies, densities, 1e3, 1e6)
    assert total == pytest.approx(1e-12 * math.sqrt(999e3), rel=1e-9)


def test_flicker_spectrum_integrates_to_log_of_band():
    frequencies, densities = section_noise.read_sweep(case("noise_slope.dat"))
    total = section_noise.integrate(frequencies, densities, 1e3, 1e6)
    assert total == pytest.approx(1e-9 * math.sqrt(math.log(1e3)), rel=1e-9)


def test_part_of_the_band():
    frequencies, densities = section_noise.read_sweep(case("noise_flat.dat"))
    total = section_noise.integrate(frequencies, densities, 2e3, 5e4)
    assert total == pytest.approx(1e-12 * math.sqrt(48e3), rel=1e-9)


def test_band_beyond_the_sweep_fails():
    frequencies, densities = section_noise.read_sweep(case("noise_flat.dat"))
    with pytest.raises(NoiseError, match="does not cover"):
        section_noise.integrate(frequencies, densities, 1e3, 2e6)


def test_spot_interpolates_on_log_axes():
    frequencies, densities = section_noise.read_sweep(case("noise_slope.dat"))
    assert 159.15e3 not in frequencies
    spot = section_noise.spot_density(frequencies, densities, 159.15e3)
    assert spot == pytest.approx(1e-9 / math.sqrt(159.15e3), rel=1e-9)


def test_spot_outside_the_sweep_fails():
    frequencies, densities = section_noise.read_sweep(case("noise_flat.dat"))
    with pytest.raises(NoiseError, match="outside the sweep"):
        section_noise.spot_density(frequencies, densities, 2e6)


def test_missing_spectrum_fails():
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        section_noise.read_sweep(case("noise_missing.dat"))


def test_nan_in_sweep_fails():
    with pytest.raises(NoiseError, match="not finite"):
        section_noise.read_sweep(case("noise_nan.dat"))


def test_garbled_sweep_line_fails():
    with pytest.raises(NoiseError, match="garbled"):
        section_noise.read_sweep(case("noise_garbled.dat"))


def test_short_sweep_line_fails():
    text = case("noise_flat.dat").replace(" 1.2589254118e+03  1.0000000000e-12", " 1.2589254118e+03")
    with pytest.raises(NoiseError, match="garbled sweep line"):
        section_noise.read_sweep(text)


def test_empty_sweep_fails():
    with pytest.raises(NoiseError, match="empty"):
        section_noise.read_sweep("\n")


# whole run

def test_figures_of_a_good_run():
    figures = run_figures()
    assert figures["spot_pa"] == pytest.approx(1.0, rel=1e-9)
    assert figures["total_na"] == pytest.approx(1e-3 * math.sqrt(999e3), rel=1e-9)
    assert figures["resistor_pa"] == pytest.approx(math.hypot(0.8, 0.06), rel=1e-9)
    assert figures["largest_pa"][0] == ("xdut.xr.rbody", pytest.approx(0.8))
    assert figures["largest_pa"][1][0] == "xdut.xcore.x34.msky130_fd_pr__nfet_01v8"


def test_expected_resistor_noise():
    # at 1 / (2 pi r c) the transfer is sqrt(2)
    figures = run_figures()
    theory = math.sqrt(4 * 1.380649e-23 * 300.15 / 5e4) * 2 * 0.99981 / math.sqrt(1 + 0.99981 ** 2)
    assert figures["resistor_expected_pa"] == pytest.approx(1e12 * theory, rel=1e-4)
    assert section_noise.resistor_expected(5e4, 1 / (2 * math.pi * 5e4 * 1e5), 27, 1e5) == pytest.approx(
        math.sqrt(2) * math.sqrt(4 * 1.380649e-23 * 300.15 / 5e4), rel=1e-12)


def test_missing_vector_in_log_fails():
    with pytest.raises(NoiseError, match="r_kit is missing"):
        run_figures(log=case("noise_run.log").replace("r_kit = 5.0000000000e+04\n", ""))


def test_missing_spot_output_fails():
    with pytest.raises(NoiseError, match="spot contributions are missing"):
        run_figures(log=case("noise_run.log").replace("noise_spot_contributions\n", ""))


def test_nan_in_log_fails():
    log = case("noise_run.log").replace("onoise_r.xdut.xr.rbody = 8.0000000000e-13", "onoise_r.xdut.xr.rbody = nan")
    with pytest.raises(NoiseError, match="not finite"):
        run_figures(log=log)


def test_garbled_value_in_log_fails():
    with pytest.raises(NoiseError, match="garbled"):
        run_figures(log=case("noise_run.log").replace("c_kit = 2.0000000000e-11", "c_kit = 2.0000000000e-11,0.0"))


def test_ngspice_error_fails():
    log = case("noise_run.log").replace("r_kit = ", "Error: no such vector i(vrkit)\nr_kit = ")
    with pytest.raises(NoiseError, match="ngspice failed"):
        run_figures(log=log)


def test_klu_fails():
    log = case("noise_run.log").replace("Using SPARSE 1.3 as", "Using KLU as", 1)
    with pytest.raises(NoiseError, match="sparse 1.3"):
        run_figures(log=log)


def test_missing_compatibility_fails():
    log = case("noise_run.log").replace("Compatibility modes selected: hs a", "No compatibility mode selected!")
    with pytest.raises(NoiseError, match="hs compatibility"):
        run_figures(log=log)


def test_other_temperature_fails():
    with pytest.raises(NoiseError, match="not -40"):
        run_figures(temperature=-40.0)


def test_silent_resistor_fails():
    log = case("noise_run.log").replace("xdut.xr.rbody = 8.0000000000e-13", "xdut.xr.rbody = 0.0000000000e+00")
    log = log.replace("xdut.xr.rbody_thermal = 8.0000000000e-13", "xdut.xr.rbody_thermal = 0.0000000000e+00")
    log = log.replace("xdut.xr.rhead = 6.0000000000e-14", "xdut.xr.rhead = 0.0000000000e+00")
    log = log.replace("onoise.m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8 = 5.9699246226e-13",
                      "onoise.m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8 = 9.9819837307e-13")
    with pytest.raises(NoiseError, match="makes no noise"):
        run_figures(log=log)


def test_sweep_and_spot_run_disagreeing_fails():
    with pytest.raises(NoiseError, match="the spot run"):
        run_figures(sweep=case("noise_slope.dat"))


def test_integral_disagreeing_with_ngspice_fails():
    log = case("noise_run.log").replace("onoise_total = 9.9949987494e-10", "onoise_total = 1.2e-9")
    with pytest.raises(NoiseError, match="differs from ngspice"):
        run_figures(log=log)


def test_devices_not_adding_up_fails():
    log = case("noise_run.log").replace("onoise_r.xdut.xr.rbody = 8.0000000000e-13", "onoise_r.xdut.xr.rbody = 9.0e-13")
    with pytest.raises(NoiseError, match="add up"):
        run_figures(log=log)


def test_generators_are_not_counted_as_devices():
    totals = section_noise.devices({
        "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8": 3.0,
        "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8.id": 2.0,
        "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8.1overf": 5 ** 0.5,
        "onoise_r.xdut.xr.rbody": 4.0,
        "onoise_r.xdut.xr.rbody_thermal": 4.0,
        "onoise_rsource": 1.0,
    })
    assert totals == {"xdut.x1.msky130_fd_pr__nfet_01v8": 3.0, "xdut.xr.rbody": 4.0, "rsource": 1.0}
    assert section_noise.device_noise(totals, "xdut.xr") == 4.0
    assert section_noise.device_noise(totals, "xdut.x") == 0.0


EXTRACTED = """.subckt eucaph_core inp inn vss
X1 inp inn vss sky130_fd_pr__res_high_po w=1 l=3
.ends
.subckt eucaph iin iout vss
X117 vss vss vss sky130_fd_pr__res_high_po w=1 l=152.7
X554 n iin vss sky130_fd_pr__res_high_po w=1 l=152.7
X555 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
.ends
"""


def test_resistor_of_an_extraction():
    assert section_noise.section_resistor(EXTRACTED) == "xdut.x554"


def test_resistor_of_the_schematic():
    text = ".subckt eucaph iin iout ibias vss\nxr iin n vss sky130_fd_pr__res_high_po w=1 l=152.7\n.ends eucaph\n"
    assert section_noise.section_resistor(text) == "xdut.xr"


@pytest.mark.parametrize("text", [EXTRACTED.replace("X554 n iin", "X554 n p"),
                                  EXTRACTED.replace("X117 vss vss", "X117 iin n"),
                                  EXTRACTED.replace(".subckt eucaph iin", ".subckt eucaph_top iin")])
def test_resistor_not_found_once_fails(text):
    with pytest.raises(section_noise.NoiseError, match="not one"):
        section_noise.section_resistor(text)
