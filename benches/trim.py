#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import command_bench
import ngspice_pipe

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "production"))

import eucaph_trim  # noqa: E402

CODE_LIMIT = 31
DRIFT_TEMPERATURES = (-40, 85)

VALUE_LINE = re.compile(r"^i\(vprobe\) = (\S+)$")
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)")
# a transient op is ngspice's fallback when the dc solution fails, so it is refused too
FAILURE_LINE = re.compile(r"error|aborted|singular matrix|timestep too small|transient op", re.IGNORECASE)

DECK = """\
eucaph trim search
.include {header}
.include {netlist}

.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd bias 10u

* source model, input open
rsource in source 10Meg
csource source 0 1
cin in 0 0.2p

* code pins
vset5 set5 0 {{c5*vdd}}
rset5 set5 trim5 1k
vset4 set4 0 {{c4*vdd}}
rset4 set4 trim4 1k
vset3 set3 0 {{c3*vdd}}
rset3 set3 trim3 1k
vset2 set2 0 {{c2*vdd}}
rset2 set2 trim2 1k
vset1 set1 0 {{c1*vdd}}
rset1 set1 trim1 1k
vset0 set0 0 {{c0*vdd}}
rset0 set0 trim0 1k

xdut in out bias trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 eucaph

* load section
vprobe out load_in 0
vdd_load vdd_load 0 {{vdd}}
ibias_load vdd_load load_bias 10u
xload load_in load_out load_bias 0 0 0 0 0 0 vdd_load 0 eucaph
vload load_out 0 1.0

.end
"""


class TrimError(Exception):
    pass


def pin_levels(code):
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > CODE_LIMIT:
        raise TrimError(f"code {code!r} is outside -31 to +31")
    magnitude = abs(code)
    levels = {"c5": int(code < 0)}
    for bit in (4, 3, 2, 1, 0):
        levels[f"c{bit}"] = (magnitude >> bit) & 1
    return levels


def parse_value(line):
    match = VALUE_LINE.match(line.strip())
    if not match:
        raise TrimError(f"garbled value line {line!r}")
    return command_bench.number(match.group(1), repr(line), TrimError)


def read_operating_point(reply):
    failures = [line for line in reply if FAILURE_LINE.search(line)]
    if failures:
        raise TrimError(f"simulation failed: {failures[0].strip()}")
    temperatures = [match.group(1) for match in map(TEMPERATURE_LINE.match, reply) if match]
    values = [line for line in reply if line.startswith("i(vprobe)")]
    if len(temperatures) != 1:
        raise TrimError("no operating point was simulated")
    if len(values) != 1:
        raise TrimError(f"expected one i(vprobe) line, found {len(values)}")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise TrimError(f"garbled temperature {temperatures[0]!r}") from None
    return temperature, parse_value(values[0])


def range_na(at_zero, at_top, at_bottom):
    return 1e9 * min(at_top - at_zero, at_zero - at_bottom)


def drift_na(at_reference, at_cold, at_hot):
    return 1e9 * max(abs(at_cold - at_reference), abs(at_hot - at_reference))


class Session(ngspice_pipe.Session):
    def __init__(self, deck, log):
        super().__init__(deck, log, TrimError, "trim_done", FAILURE_LINE)

    def current(self, code):
        commands = [f"alterparam {name}={level}" for name, level in pin_levels(code).items()]
        reply = self.send([*commands, "reset", "destroy all", "op", "print i(vprobe)"])
        return read_operating_point(reply)[1]

    def current_at(self, temperature):
        # option temp followed by op (no reset) moves the temperature and keeps the
        # mismatch draw, which matched fresh sky130 runs at that .temp and seed.
        # a reset returns to the header's .temp, so call this after current(code)
        reply = self.send([f"option temp={temperature}", "destroy all", "op", "print i(vprobe)"])
        seen, value = read_operating_point(reply)
        if seen != temperature:
            raise TrimError(f"simulated at {seen} C, not {temperature} C")
        return value


def report(name, value):
    print(f"{name} = {value:.3f}", flush=True)


def main():
    paths = command_bench.input_paths(TrimError)
    run = paths["SIGNOFF_DIR"]
    deck = run / "trim.sp"
    deck.write_text(
        DECK.format(
            header=paths["SIGNOFF_HEADER"],
            netlist=paths["SIGNOFF_NETLIST"],
        )
    )

    with open(run / "trim.log", "w") as log:
        session = Session(deck, log)
        try:
            measured = {}

            def measure(code):
                if code not in measured:
                    measured[code] = session.current(code)
                return measured[code]

            refusal = None
            try:
                result = eucaph_trim.trim(measure)
                code, readings = result.code, result.readings
            except eucaph_trim.Refused as error:
                refusal, readings = error, error.readings
                code = error.end_code if isinstance(error, eucaph_trim.OutOfRange) else None

            # the procedure's readings in the tester's log format, which eucaph_trim.py reads back
            (run / "trim_readings.csv").write_text("\n".join(eucaph_trim.log_lines(readings, digits=9)) + "\n")

            if 0 in readings:
                report("offset_raw_na", 1e9 * readings[0])
                report("range_na", range_na(measure(0), measure(CODE_LIMIT), measure(-CODE_LIMIT)))
            if code is None:
                raise TrimError(f"part refused: {refusal}")

            # a part outside the range keeps its end code, so its figures fail honestly
            reading = measure(code)
            reference = session.current(code)
            cold, hot = [session.current_at(temperature) for temperature in DRIFT_TEMPERATURES]
        finally:
            session.close()

    report("offset_na", 1e9 * abs(reading))
    report("drift_na", drift_na(reference, cold, hot))
    print(f"code = {code}", flush=True)
    if refusal:
        print(f"trim: part refused, figures at end code {code:+d}: {refusal}", file=sys.stderr, flush=True)
    else:
        print(f"trim: code {code:+d} solved at {result.solved:+.2f}, {result.walked} codes walked past the neighbours",
              file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
