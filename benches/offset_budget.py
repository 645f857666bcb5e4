#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass, field

import command_bench
import ngspice_pipe

TOP = "eucaph"
SUFFIX = "_budget"

# sigma vth x sqrt(wl) in mV um, as budgeted
PELGROM = {
    "sky130_fd_pr__nfet_01v8": 3.4,
    "sky130_fd_pr__nfet_01v8_lvt": 5.5,
    "sky130_fd_pr__pfet_01v8": 5.9,
    "sky130_fd_pr__pfet_01v8_lvt": 13.9,
}

# the kit's own delvto spread in mV um; its only mismatch term for these devices
KIT = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}

BLOCKS = (
    "input p cell",
    "input n cell",
    "conveying mirrors",
    "output reference",
    "outn half",
    "outc copy",
    "outp half",
    "cmfb",
    "bias",
    "dac",
    "op termination",
)
WHOLE_CELLS = {"eucaph_cmfb": "cmfb", "eucaph_bias": "bias", "eucaph_trimdac": "dac", "eucaph": "op termination"}
CONVEYING = re.compile(r"^xm(c1|k1|c2|k2|ed|hd|pc|kc)[pn]$|xm(se[pn]|q[sd])$")
OUTPUT_REFERENCE = {"xmsk", "xmb", "xma", "xmsc", "xmrc"}
OUTPUT_HALVES = {"n": "outn half", "c": "outc copy", "p": "outp half"}

FET = re.compile(r"^sky130_fd_pr__[np]fet_")
VALUE_LINE = re.compile(r"^i\(vprobe\) = (\S+)$")
DELVTO_LINE = re.compile(r"^@(m\.\S+)\[delvto\] = (\S+)$")
ANALYSIS_LINE = re.compile(r"^Doing analysis at TEMP")
FAILURE_LINE = re.compile(r"error|aborted|singular matrix|timestep too small|transient op|not available", re.IGNORECASE)

DECK = """\
eucaph offset budget
.include {header}
.include {netlist}
.include {top}
.include {copy}

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd bias 10u

* source model, input open
rsource in source 10Meg
csource source 0 1
cin in 0 0.2p

* code 0
rset5 0 trim5 1k
rset4 0 trim4 1k
rset3 0 trim3 1k
rset2 0 trim2 1k
rset1 0 trim1 1k
rset0 0 trim0 1k

xdut in out bias trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 {dut}

* load section
vprobe out load_in 0
vdd_load vdd_load 0 {{vdd}}
ibias_load vdd_load load_bias 10u
xload load_in load_out load_bias 0 0 0 0 0 0 vdd_load 0 eucaph
vload load_out 0 1.0

.end
"""


class BudgetError(Exception):
    pass


@dataclass
class Device:
    path: str
    cell: str
    name: str
    model: str
    width: float
    length: float
    count: int = 1
    block: str = field(init=False)

    def __post_init__(self):
        self.block = block_of(self.cell, self.name)

    @property
    def sigma(self):
        return PELGROM[self.model] * 1e-3 / math.sqrt(self.width * self.length * self.count)

    @property
    def kit_sigma(self):
        sigma = KIT[self.model] * 1e-3 / math.sqrt(self.width * self.length * self.count)
        # the kit scales the nfet_01v8 spread up at small w and l
        if self.model == "sky130_fd_pr__nfet_01v8":
            width, length = self.width, self.length
            sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return sigma

    @property
    def source(self):
        *parents, name = self.path.split(".")
        return ".".join(["v", "xdut", *parents, f"vg_{name}"])

    @property
    def transistor(self):
        return f"m.xdut.{self.path}.m{self.model}"


def block_of(cell, name):
    if cell in WHOLE_CELLS:
        return WHOLE_CELLS[cell]
    if cell == "eucaph_input":
        if CONVEYING.match(name):
            return "conveying mirrors"
        if name.endswith("p"):
            return "input p cell"
        if name.endswith("n"):
            return "input n cell"
    if cell == "eucaph_output":
        if name in OUTPUT_REFERENCE:
            return "output reference"
        if name[-1] in OUTPUT_HALVES:
            return OUTPUT_HALVES[name[-1]]
    raise BudgetError(f"device {name} of {cell} belongs to no block")


# netlist copy

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BudgetError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(texts):
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise BudgetError(f".subckt inside {current}")
                if len(words) < 2:
                    raise BudgetError(f"unnamed subcircuit: {line!r}")
                current = words[1].lower()
                if current in cells:
                    raise BudgetError(f"subcircuit {current} is defined twice")
                cells[current] = {"ports": words[2:], "body": []}
            elif keyword == ".ends":
                if current is None:
                    raise BudgetError(".ends with no .subckt")
                current = None
            elif current is not None:
                cells[current]["body"].append(line)
    if current is not None:
        raise BudgetError(f"subcircuit {current} has no .ends")
    return cells


def size(parameters, key, line):
    if key not in parameters:
        raise BudgetError(f"no {key} on {line!r}")
    try:
        value = float(parameters[key])
    except ValueError:
        raise BudgetError(f"{key} is no number on {line!r}") from None
    if not value > 0:
        raise BudgetError(f"{key} is not positive on {line!r}")
    return value


def copy_cell(name, cell, cells):
    body, devices, children = [], [], []
    words_in_use = {word.lower() for line in cell["body"] for word in line.split()}
    for line in cell["body"]:
        words = line.split()
        first = words[0][0].lower()
        if first == "m":
            raise BudgetError(f"primitive transistor {words[0]} in {name} has no kit mismatch")
        if first != "x":
            body.append(line)
            continue

        positional = [index for index, word in enumerate(words) if "=" not in word]
        target = words[positional[-1]].lower()
        instance = words[0].lower()
        if target in cells:
            words[positional[-1]] = target + SUFFIX
            children.append((instance, target))
            body.append(" ".join(words))
        elif FET.match(target):
            if target not in PELGROM:
                raise BudgetError(f"no mismatch slope for {target} ({instance} in {name})")
            if len(positional) != 6:
                raise BudgetError(f"{instance} in {name} has not four terminals")
            parameters = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            if parameters.get("nf", "1") != "1":
                raise BudgetError(f"{instance} in {name} has nf={parameters['nf']}, which the slopes do not cover")

            # m parallel fingers share one draw, which the kit scales by mult; the two must agree
            count = parameters.get("m", "1")
            if parameters.get("mult", "1") != count or not count.isdigit() or int(count) < 1:
                raise BudgetError(f"{instance} in {name} has m={count} and mult={parameters.get('mult', '1')}, "
                                  f"which the slopes do not cover")
            width, length = size(parameters, "w", line), size(parameters, "l", line)

            gate = f"gate_{instance}"
            source = f"vg_{instance}"
            if gate in words_in_use or source in words_in_use:
                raise BudgetError(f"{gate} or {source} is already used in {name}")
            body.append(f"{source} {gate} {words[positional[2]]} 0")
            words[positional[2]] = gate
            body.append(" ".join(words))
            devices.append((instance, target, width, length, int(count)))
        else:
            body.append(line)

    text = "\n".join([f".subckt {name}{SUFFIX} {' '.join(cell['ports'])}", *body, f".ends {name}{SUFFIX}"])
    return text, devices, children


def build_copy(cells):
    if TOP not in cells:
        raise BudgetError(f"subcircuit {TOP} is not in the netlists")
    copies, devices = {}, []

    def visit(name, path, stack):
        if name in stack:
            raise BudgetError(f"subcircuit {name} contains itself")
        if name not in copies:
            copies[name] = copy_cell(name, cells[name], cells)
        _, cell_devices, children = copies[name]
        for instance, model, width, length, count in cell_devices:
            devices.append(Device(path + instance, name, instance, model, width, length, count))
        for instance, child in children:
            visit(child, f"{path}{instance}.", stack + [name])

    visit(TOP, "", [])
    if not devices:
        raise BudgetError(f"no transistor found under {TOP}")
    return "\n\n".join(text for text, _, _ in copies.values()) + "\n", devices


# ngspice session

class Session(ngspice_pipe.Session):
    def __init__(self, deck, log):
        super().__init__(deck, log, BudgetError, "budget_done", FAILURE_LINE)

    def current(self, commands=()):
        return read_current(self.send([*commands, "destroy all", "op", "print i(vprobe)"]))

    def delvto(self, devices):
        return read_delvto(self.send([f"print @{device.transistor}[delvto]" for device in devices]), devices)


def check(reply, what):
    failures = [line.strip() for line in reply if FAILURE_LINE.search(line)]
    if failures:
        raise BudgetError(f"{what}: {failures[0]}")


def number(text, line):
    return command_bench.number(text, repr(line), BudgetError)


def read_current(reply):
    check(reply, "operating point failed")
    analyses = [line for line in reply if ANALYSIS_LINE.match(line)]
    values = [line for line in reply if line.startswith("i(vprobe)")]
    if len(analyses) != 1:
        raise BudgetError(f"expected one operating point, found {len(analyses)}")
    if len(values) != 1:
        raise BudgetError(f"expected one i(vprobe) line, found {len(values)}")
    match = VALUE_LINE.match(values[0].strip())
    if not match:
        raise BudgetError(f"garbled value line {values[0]!r}")
    return number(match.group(1), values[0])


def read_delvto(reply, devices):
    check(reply, "delvto not read")
    values = {}
    for line in reply:
        match = DELVTO_LINE.match(line.strip())
        if match:
            if match.group(1) in values:
                raise BudgetError(f"delvto of {match.group(1)} read twice")
            values[match.group(1)] = number(match.group(2), line)
    missing = [device.path for device in devices if device.transistor not in values]
    if missing:
        raise BudgetError(f"no delvto for {', '.join(missing[:3])}")
    return [values[device.transistor] for device in devices]


# budget

def measure(session, devices):
    drawn_current = session.current()
    drawn = session.delvto(devices)

    check(session.send(["alterparam mc_mm_switch=0", "reset"]), "mismatch not switched off")
    nominal_current = session.current()
    nominal = session.delvto(devices)

    # one-sided steps, because a step of one sigma bends iout by under 1 %
    rows = []
    for device, base in zip(devices, nominal):
        # a gate lowered by sigma acts as a threshold raised by sigma
        gate = session.current([f"alter {device.source} = {-device.sigma:.6e}"])
        check(session.send([f"alter {device.source} = 0"]), "gate source not restored")

        delvto = f"alter @{device.transistor}[delvto]"
        kit = session.current([f"{delvto} = {base + device.kit_sigma:.6e}"])
        check(session.send([f"{delvto} = {base:.6e}"]), "delvto not restored")

        rows.append((device, gate - nominal_current, kit - nominal_current))

    restored = session.current()
    if abs(restored - nominal_current) > 1e-12:
        raise BudgetError(f"iout moved by {1e9 * (restored - nominal_current):.3f} nA after the steps")

    predicted = nominal_current + sum(
        kit_shift / device.kit_sigma * (value - base)
        for (device, _, kit_shift), value, base in zip(rows, drawn, nominal)
    )
    return rows, drawn_current, nominal_current, predicted


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def block_totals(rows):
    totals = {}
    for block in BLOCKS:
        members = [row for row in rows if row[0].block == block]
        totals[block] = (root_sum_square(row[1] for row in members), root_sum_square(row[2] for row in members))
    return totals


def slug(block):
    return block.replace(" ", "_")


def table(rows):
    lines = [
        f"{'device':<28} {'block':<18} {'model':<14} {'w':>6} {'l':>6} "
        f"{'sigma mV':>9} {'shift nA':>9} {'kit mV':>7} {'kit nA':>8}"
    ]
    for device, gate_shift, kit_shift in sorted(rows, key=lambda row: -abs(row[1])):
        lines.append(
            f"{device.path:<28} {device.block:<18} {device.model.removeprefix('sky130_fd_pr__'):<14} "
            f"{device.width:>6g} {device.length:>6g} {1e3 * device.sigma:>9.3f} {1e9 * gate_shift:>9.2f} "
            f"{1e3 * device.kit_sigma:>7.3f} {1e9 * kit_shift:>8.2f}"
        )
    return lines


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    paths = command_bench.input_paths(BudgetError, top=True)
    run = paths["SIGNOFF_DIR"]
    cells = read_cells(paths[name].read_text() for name in ("SIGNOFF_NETLIST", "EUCAPH_TOP"))
    copy_text, devices = build_copy(cells)
    copy = run / "offset_budget_cells.spice"
    copy.write_text(copy_text)
    deck = run / "offset_budget.sp"
    deck.write_text(
        DECK.format(
            header=paths["SIGNOFF_HEADER"],
            netlist=paths["SIGNOFF_NETLIST"],
            top=paths["EUCAPH_TOP"],
            copy=copy,
            dut=TOP + SUFFIX,
        )
    )

    with open(run / "offset_budget.log", "w") as log:
        session = Session(deck, log)
        try:
            rows, drawn, nominal, predicted = measure(session, devices)
        finally:
            session.close()

    lines = table(rows)
    (run / "offset_budget.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)

    totals = block_totals(rows)
    for block in BLOCKS:
        report(f"sigma_{slug(block)}_na", 1e9 * totals[block][0])
        report(f"sigma_kit_{slug(block)}_na", 1e9 * totals[block][1])
    report("sigma_na", 1e9 * root_sum_square(row[1] for row in rows))
    report("sigma_kit_na", 1e9 * root_sum_square(row[2] for row in rows))
    report("offset_na", 1e9 * drawn)
    report("nominal_na", 1e9 * nominal)
    report("predicted_na", 1e9 * predicted)


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        sys.exit(1)
