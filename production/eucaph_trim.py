#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from dataclasses import dataclass

CODE_LIMIT = 31
PROBE_CODES = (-16, 0, 16)
LSB = 70e-9

# the dac bench reads 69.1 to 71.5 nA over corners; the band leaves room for mismatch
SLOPE_BAND = (0.6 * LSB, 1.5 * LSB)

# up and down halves whose steps differ by 6 nA scatter 0.5 LSB about the line
SCATTER_LIMIT = 0.5 * LSB

# a step of one code, with up to 1 LSB of differential error at the major carry
STEP_BAND = (-0.25 * LSB, 3 * LSB)

WALK_LIMIT = 4

HEADER = ["code", "iout_a"]
CURRENT_LIMIT = 1e-3

EXIT_REFUSED = 1
EXIT_UNREADABLE = 2
EXIT_UNMEASURED = 3


class Refused(Exception):
    def __init__(self, message, readings):
        super().__init__(message)
        self.readings = dict(readings)


class OutOfRange(Refused):
    def __init__(self, message, readings, end_code, beyond):
        super().__init__(message, readings)
        self.end_code = end_code
        self.beyond = beyond


class Unmeasured(Exception):
    def __init__(self, codes):
        self.codes = sorted(codes)
        super().__init__("measure codes " + " ".join(f"{code:+d}" for code in self.codes))


class Unreadable(Exception):
    pass


@dataclass
class Trim:
    code: int
    reading: float
    solved: float
    walked: int
    readings: dict


def nanoamperes(value):
    return f"{value * 1e9:.1f} nA"


def take(measure, codes, readings):
    # every code of a step is asked for before stopping, so a tester can log them together
    missing = []
    for code in codes:
        if code in readings:
            continue
        try:
            value = measure(code)
        except Unmeasured as error:
            missing += error.codes
            continue
        readings[code] = value
        if value is None:
            raise Refused(f"no reading at code {code:+d}", readings)
        if not math.isfinite(value):
            raise Refused(f"reading at code {code:+d} is {value}", readings)
    if missing:
        raise Unmeasured(missing)


def fit(readings, codes):
    mean_code = sum(codes) / len(codes)
    mean_reading = sum(readings[code] for code in codes) / len(codes)
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (readings[code] - mean_reading) for code in codes) / spread
    return mean_reading - slope * mean_code, slope


def check_line(readings, codes, intercept, slope):
    if slope <= 0:
        raise Refused(f"slope of {nanoamperes(slope)} per code is not positive, so the sign is swapped or the "
                      f"readings are stuck", readings)

    low, high = SLOPE_BAND
    if not low <= slope <= high:
        raise Refused(f"slope of {nanoamperes(slope)} per code is outside {nanoamperes(low)} to {nanoamperes(high)}",
                      readings)

    values = [readings[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        listed = ", ".join(nanoamperes(value) for value in values)
        raise Refused(f"readings at codes {', '.join(f'{code:+d}' for code in codes)} are not monotonic ({listed})",
                      readings)

    scatter = max(abs(readings[code] - (intercept + slope * code)) for code in codes)
    if scatter > SCATTER_LIMIT:
        raise Refused(f"readings scatter {nanoamperes(scatter)} about the fitted line, more than "
                      f"{nanoamperes(SCATTER_LIMIT)}", readings)


def check_step(readings, code):
    low, high = STEP_BAND
    step = readings[code + 1] - readings[code]
    if not low <= step <= high:
        raise Refused(f"step from code {code:+d} to {code + 1:+d} is {nanoamperes(step)}, outside "
                      f"{nanoamperes(low)} to {nanoamperes(high)}", readings)


def out_of_range(readings, end_code, beyond, slope):
    return OutOfRange(f"offset is outside the trim range by about {beyond:.1f} codes ({nanoamperes(beyond * slope)}) "
                      f"beyond code {end_code:+d}", readings, end_code, beyond)


def brackets(readings, low, high):
    values = [readings[code] for code in range(low, high + 1)]
    return min(values) <= 0 <= max(values)


def trim(measure):
    readings = {}

    # line through three codes
    take(measure, PROBE_CODES, readings)
    intercept, slope = fit(readings, PROBE_CODES)
    check_line(readings, PROBE_CODES, intercept, slope)

    # null of the line
    solved = -intercept / slope
    code = round(solved)
    if abs(code) > CODE_LIMIT:
        end_code = int(math.copysign(CODE_LIMIT, solved))
        raise out_of_range(readings, end_code, abs(solved) - CODE_LIMIT, slope)

    # the code and its neighbours
    low, high = max(code - 1, -CODE_LIMIT), min(code + 1, CODE_LIMIT)
    take(measure, range(low, high + 1), readings)
    for step_code in range(low, high):
        check_step(readings, step_code)

    # walk towards the sign change
    walked = 0
    while not brackets(readings, low, high):
        rising = readings[high] < 0
        end_code = high if rising else low
        if abs(end_code) == CODE_LIMIT:
            raise out_of_range(readings, end_code, abs(readings[end_code]) / slope, slope)
        if walked == WALK_LIMIT:
            raise Refused(f"no sign change within {WALK_LIMIT} codes beyond the neighbours of code {code:+d}", readings)

        walked += 1
        if rising:
            high += 1
            take(measure, [high], readings)
            check_step(readings, high - 1)
        else:
            low -= 1
            take(measure, [low], readings)
            check_step(readings, low)

    best = min(sorted(readings), key=lambda c: abs(readings[c]))
    return Trim(best, readings[best], solved, walked, readings)


def read_log(path):
    with open(path, newline="") as stream:
        rows = [(number, row) for number, row in enumerate(csv.reader(stream), start=1) if row]
    if not rows or [name.strip() for name in rows[0][1]] != HEADER:
        found = ",".join(rows[0][1]) if rows else "nothing"
        raise Unreadable(f"{path}: header is {found!r}, not {','.join(HEADER)!r}")

    readings = {}
    for line, row in rows[1:]:
        if len(row) != 2:
            raise Unreadable(f"{path} line {line}: {len(row)} fields, not 2")
        text, value = (part.strip() for part in row)
        try:
            code = int(text)
        except ValueError:
            raise Unreadable(f"{path} line {line}: code {text!r} is not an integer") from None
        if abs(code) > CODE_LIMIT:
            raise Unreadable(f"{path} line {line}: code {code} is outside -31 to +31")
        if code in readings:
            raise Unreadable(f"{path} line {line}: code {code} is logged twice")

        # an empty value is a reading the tester logged as missing, which the procedure refuses
        if not value:
            readings[code] = None
            continue
        try:
            readings[code] = float(value)
        except ValueError:
            raise Unreadable(f"{path} line {line}: {value!r} is not a number of amperes") from None
        if math.isfinite(readings[code]) and abs(readings[code]) > CURRENT_LIMIT:
            raise Unreadable(f"{path} line {line}: {value} at code {code} is over 1 mA, so not in amperes")
    return readings


def log_lines(readings, digits=6):
    """Readings in the tester's log format that read_log reads, a missing one left empty."""
    lines = [",".join(HEADER)]
    for code in sorted(readings):
        value = readings[code]
        lines.append(f"{code},{'' if value is None else f'{value:.{digits}e}'}")
    return lines


def logged(readings):
    def measure(code):
        if code not in readings:
            raise Unmeasured([code])
        return readings[code]
    return measure


def main():
    parser = argparse.ArgumentParser(
        description="Choose the trim code of one part from its offset readings.",
        epilog=f"exit status: 0 trimmed, {EXIT_REFUSED} refused, {EXIT_UNREADABLE} unreadable log, "
               f"{EXIT_UNMEASURED} more codes to measure",
    )
    parser.add_argument("log", help="csv of the readings, header code,iout_a, output offset in amperes")
    arguments = parser.parse_args()

    try:
        readings = read_log(arguments.log)
    except (OSError, Unreadable) as error:
        print(f"eucaph_trim: {error}", file=sys.stderr)
        return EXIT_UNREADABLE

    try:
        result = trim(logged(readings))
    except Unmeasured as error:
        print("measure " + " ".join(str(code) for code in error.codes))
        return EXIT_UNMEASURED
    except Refused as refusal:
        print(f"refused: {refusal}")
        print("\n".join(log_lines(refusal.readings)))
        return EXIT_REFUSED

    print(f"code = {result.code}")
    print(f"iout_a = {result.reading:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
