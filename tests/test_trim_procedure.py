import importlib.util
import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "production" / "eucaph_trim.py"
CASES = ROOT / "tests" / "cases"
LSB = 70e-9


def load_procedure():
    sys.dont_write_bytecode, saved = True, sys.dont_write_bytecode
    try:
        spec = importlib.util.spec_from_file_location("eucaph_trim", SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = saved
    return module


procedure = load_procedure()


def dac(offset, lsb=LSB, carry_error=0.0):
    # sign-magnitude: the 16 cell carries the differential error at the major carry
    def current(code):
        magnitude = abs(code) * lsb + (carry_error if abs(code) >= 16 else 0.0)
        return offset + math.copysign(magnitude, code)
    return current


def counted(measure):
    codes = []

    def wrapped(code):
        codes.append(code)
        return measure(code)
    wrapped.codes = codes
    return wrapped


def best_code(measure):
    return min(range(-31, 32), key=lambda code: abs(measure(code)))


def refusal(measure):
    with pytest.raises(procedure.Refused) as caught:
        procedure.trim(measure)
    assert "\n" not in str(caught.value)
    return caught.value


def run_command(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


# ideal dac

@pytest.mark.parametrize("offset", [-1.6e-6, -700e-9, -27e-9, 0.0, 13e-9, 400e-9, 1.2e-6, 1.65e-6])
def test_ideal_dac(offset):
    measure = counted(dac(offset))
    result = procedure.trim(measure)
    assert result.code == best_code(dac(offset))
    assert abs(result.reading) <= LSB / 2 + 1e-15
    assert result.walked == 0
    assert measure.codes[:3] == [-16, 0, 16]
    assert len(set(measure.codes)) == len(measure.codes) <= 6


@pytest.mark.parametrize("lsb", [0.7 * LSB, 1.3 * LSB])
def test_ideal_dac_off_nominal_lsb(lsb):
    result = procedure.trim(dac(-500e-9, lsb=lsb))
    assert result.code == best_code(dac(-500e-9, lsb=lsb))


# differential error at the major carry

@pytest.mark.parametrize("fraction", [0.1, 0.3, 0.5, 0.7, 0.9])
@pytest.mark.parametrize("carry_error", [LSB, -LSB], ids=["wide_carry", "narrow_carry"])
@pytest.mark.parametrize("side", [1, -1], ids=["positive_codes", "negative_codes"])
def test_null_at_major_carry(fraction, carry_error, side):
    measure = dac(-side * (15 + fraction) * LSB, carry_error=carry_error)
    result = procedure.trim(measure)
    assert abs(result.reading) == pytest.approx(abs(measure(best_code(measure))), abs=1e-15)
    assert abs(result.code) in (15, 16, 17)


def test_walk_past_neighbours_at_wide_carry():
    measure = counted(dac(-15.1 * LSB, carry_error=LSB))
    result = procedure.trim(measure)
    assert result.walked == 1
    assert result.code == 15

    # the walk reaches +16, which the line fit has already measured
    assert measure.codes == [-16, 0, 16, 13, 14, 15]


# ends of the range

@pytest.mark.parametrize(
    "offset, lsb, code",
    [(-30.8 * LSB, LSB, 31), (30.8 * LSB, LSB, -31), (-31.3 * LSB, 1.02 * LSB, 31), (31.3 * LSB, 1.02 * LSB, -31)],
)
def test_offset_inside_range_end(offset, lsb, code):
    result = procedure.trim(dac(offset, lsb=lsb))
    assert result.code == code
    assert abs(result.reading) < LSB / 2


@pytest.mark.parametrize("offset, end_code", [(-(31 * LSB + 20e-9), 31), (31 * LSB + 20e-9, -31)])
def test_offset_just_outside_by_end_reading(offset, end_code):
    refused = refusal(dac(offset))
    assert isinstance(refused, procedure.OutOfRange)
    assert refused.end_code == end_code
    assert refused.beyond == pytest.approx(20e-9 / LSB)
    assert refused.readings[end_code] == pytest.approx(math.copysign(20e-9, offset))
    assert "outside the trim range" in str(refused)
    assert "20.0 nA" in str(refused)


@pytest.mark.parametrize("offset, end_code", [(-32 * LSB, 31), (32 * LSB, -31), (-3e-6, 31)])
def test_offset_outside_by_solved_code(offset, end_code):
    refused = refusal(dac(offset))
    assert isinstance(refused, procedure.OutOfRange)
    assert refused.end_code == end_code
    assert refused.beyond == pytest.approx(abs(offset) / LSB - 31)
    assert set(refused.readings) == {-16, 0, 16}


# refused shapes

def test_dead_zone_exhausts_walk():
    def measure(code):
        # no step within ten codes of zero, steep steps outside
        shape = 0.0 if abs(code) <= 10 else math.copysign((abs(code) - 10) * 16 / 6 * LSB, code)
        return -4.5 * LSB + shape
    refused = refusal(measure)
    assert "no sign change within 4 codes" in str(refused)
    assert sorted(refused.readings) == [-16, 0, 3, 4, 5, 6, 7, 8, 9, 16]


@pytest.mark.parametrize("lsb", [0.5 * LSB, 1.6 * LSB])
def test_slope_outside_band(lsb):
    assert "outside 42.0 nA to 105.0 nA" in str(refusal(dac(100e-9, lsb=lsb)))


def test_uneven_halves_scatter():
    def measure(code):
        return 200e-9 + code * (58e-9 if code > 0 else 45e-9)
    assert "scatter" in str(refusal(measure))


# garbled readings

@pytest.mark.parametrize("seed", range(10))
def test_noise_of_three_lsb(seed):
    generator = random.Random(seed)
    ideal = dac(generator.uniform(-1.5e-6, 1.5e-6))
    readings = {}

    def measure(code):
        readings.setdefault(code, ideal(code) + generator.gauss(0, 3 * LSB))
        return readings[code]
    refusal(measure)


def test_noise_of_three_lsb_rate():
    accepted = 0
    for seed in range(500):
        generator = random.Random(1000 + seed)
        ideal = dac(generator.uniform(-1.5e-6, 1.5e-6))
        readings = {}

        def measure(code):
            readings.setdefault(code, ideal(code) + generator.gauss(0, 3 * LSB))
            return readings[code]
        try:
            procedure.trim(measure)
            accepted += 1
        except procedure.Refused:
            pass
    assert accepted <= 10


def test_missing_reading():
    ideal = dac(5.45 * LSB)
    refused = refusal(lambda code: None if code == 16 else ideal(code))
    assert str(refused) == "no reading at code +16"
    assert refused.readings == {-16: ideal(-16), 0: ideal(0), 16: None}


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_reading(value):
    ideal = dac(5.45 * LSB)
    refused = refusal(lambda code: value if code == 0 else ideal(code))
    assert "code +0" in str(refused)
    assert set(refused.readings) == {-16, 0}


def test_non_finite_neighbour():
    ideal = dac(-12.73 * LSB)
    refused = refusal(lambda code: math.nan if code == 14 else ideal(code))
    assert "code +14 is nan" in str(refused)
    assert set(refused.readings) == {-16, 0, 16, 12, 13, 14}


def test_sign_bit_swapped():
    ideal = dac(5.45 * LSB)
    assert "not positive" in str(refusal(lambda code: ideal(-code)))


def test_sign_swapped_on_one_probe():
    ideal = dac(5.45 * LSB)
    refused = refusal(lambda code: -ideal(code) if code == 16 else ideal(code))
    assert set(refused.readings) == {-16, 0, 16}


@pytest.mark.parametrize("swapped", [-8, -6])
def test_sign_swapped_on_neighbour(swapped):
    ideal = dac(7.27 * LSB)
    refused = refusal(lambda code: -ideal(code) if code == swapped else ideal(code))
    assert "step from code" in str(refused)


def test_sign_swapped_on_chosen_code_keeps_code():
    ideal = dac(7.27 * LSB)
    result = procedure.trim(lambda code: -ideal(code) if code == -7 else ideal(code))
    assert result.code == -7


def test_stuck_reading():
    assert "not positive" in str(refusal(lambda code: 250e-9))


def test_reading_stuck_at_previous():
    ideal = dac(4.55 * LSB)
    refused = refusal(lambda code: ideal(0) if code == 16 else ideal(code))
    assert set(refused.readings) == {-16, 0, 16}


@pytest.mark.parametrize("scale", [1e9, 1e6, 1e-3])
def test_wrong_unit(scale):
    ideal = dac(-7.27 * LSB)
    assert "slope" in str(refusal(lambda code: scale * ideal(code)))


def test_wrong_unit_on_one_reading():
    ideal = dac(-7.27 * LSB)
    refusal(lambda code: 1e9 * ideal(code) if code == 0 else ideal(code))


# tester log

def test_log_read():
    readings = procedure.read_log(CASES / "trim_complete.csv")
    assert readings[13] == pytest.approx(15e-9)
    assert sorted(readings) == [-16, 0, 12, 13, 14, 16]


@pytest.mark.parametrize(
    "name, cause",
    [
        ("trim_bad_header.csv", "header"),
        ("trim_nanoampere_header.csv", "header"),
        ("trim_nanoamperes.csv", "not in amperes"),
    ],
)
def test_log_refused(name, cause):
    with pytest.raises(procedure.Unreadable, match=cause):
        procedure.read_log(CASES / name)


@pytest.mark.parametrize(
    "text, cause",
    [
        ("code,iout_a\n0,-400n\n", "not a number"),
        ("code,iout_a\n0,-4e-7\n0,-4e-7\n", "twice"),
        ("code,iout_a\n32,1e-7\n", "outside"),
        ("code,iout_a\n1.5,1e-7\n", "not an integer"),
        ("code,iout_a\n0,1e-7,3\n", "fields"),
        ("", "header"),
    ],
    ids=["unit_suffix", "duplicate", "code_range", "fractional_code", "extra_field", "empty"],
)
def test_log_garbled(tmp_path, text, cause):
    path = tmp_path / "log.csv"
    path.write_text(text)
    with pytest.raises(procedure.Unreadable, match=cause):
        procedure.read_log(path)


def test_command_chooses_code():
    done = run_command(CASES / "trim_complete.csv")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["code = 13", "iout_a = 1.500000e-08"]


def test_command_asks_for_codes():
    done = run_command(CASES / "trim_probes.csv")
    assert done.returncode == procedure.EXIT_UNMEASURED
    assert done.stdout.splitlines() == ["measure 12 13 14"]


def test_command_asks_for_probes(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("code,iout_a\n")
    done = run_command(path)
    assert done.returncode == procedure.EXIT_UNMEASURED
    assert done.stdout.splitlines() == ["measure -16 0 16"]


@pytest.mark.parametrize(
    "name, lines",
    [
        ("trim_nonfinite.csv", ["refused: reading at code +0 is nan", "code,iout_a", "-16,-1.580000e-06", "0,nan"]),
        ("trim_missing.csv", ["refused: no reading at code +16", "code,iout_a", "-16,-1.580000e-06", "0,-7.000000e-07",
                              "16,"]),
    ],
)
def test_command_refuses(name, lines):
    done = run_command(CASES / name)
    assert done.returncode == procedure.EXIT_REFUSED
    assert done.stdout.splitlines() == lines


@pytest.mark.parametrize("name", ["trim_bad_header.csv", "trim_nanoampere_header.csv", "trim_nanoamperes.csv"])
def test_command_unreadable(name):
    done = run_command(CASES / name)
    assert done.returncode == procedure.EXIT_UNREADABLE
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
