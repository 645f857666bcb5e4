import math
import re
import subprocess
import sys
from pathlib import Path

import command_bench

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from eucaph_model import Section  # noqa: E402

SPOT_HZ = 159.15e3
BAND_HZ = (1e3, 1e6)
POINTS_PER_DECADE = 40
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
LARGEST = 10

# agreement of the sweep with the spot run, of this integral with ngspice's,
# and of the devices' sum with the spot total
SPOT_TOLERANCE = 0.02
TOTAL_TOLERANCE = 0.01
SUM_TOLERANCE = 0.01

FAILURE_LINE = re.compile(
    r"error|fatal|aborted|singular matrix|timestep too small|transient op|no such (vector|command)|"
    r"not available|is not a valid|undefined parameter|unable to open|can't find|cannot open|interrupted",
    re.IGNORECASE,
)
VALUE_LINE = re.compile(r"^(\S+) = (\S+)$")
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)")
SOLVER_LINE = re.compile(r"^Using (.+) as Direct Linear Solver")
COMPATIBILITY_LINE = re.compile(r"Compatibility modes selected: (.*)")
SPOT_MARKER = "noise_spot_contributions"

DECK = """\
eucaph output noise
.include {header}
.include {netlist}

* klu breaks .noise, so this run takes the sparse 1.3 solver
.option sparse

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd bias 10u

* source model, input open
isource 0 in dc 0 ac 1
rsource in source 10Meg
csource source 0 1
cin in 0 0.2p

* code 0
vcode code 0 0
rset5 code trim5 1k
rset4 code trim4 1k
rset3 code trim3 1k
rset2 code trim2 1k
rset1 code trim1 1k
rset0 code trim0 1k

xdut in out bias trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 eucaph

* load section, its input current read as 1 V/A
vprobe out load_in 0
hprobe sense 0 vprobe 1
vdd_load vdd_load 0 {{vdd}}
ibias_load vdd_load load_bias 10u
xload load_in load_out load_bias 0 0 0 0 0 0 vdd_load 0 eucaph
vload load_out 0 1.0

* kit r and c at this corner
xrkit rkit 0 0 sky130_fd_pr__res_high_po w=1 l=152.7
vrkit rkit 0 1
xckit ckit 0 sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
vckit ckit 0 dc 0 ac 1

.control
set num_threads=1
op
let r_kit = -1/i(vrkit)
print r_kit
ac lin 1 {spot} {spot}
let c_kit = -9*imag(i(vckit))/(2*pi*real(frequency))
print c_kit

* sweep
noise v(sense) isource dec {points} {low} {high}
print onoise_total
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {sweep} onoise_spectrum

* every generator at the spot frequency
noise v(sense) isource lin 1 {spot} {spot} 1
setplot noise3
echo {marker}
print all
.endc
.end
"""


class NoiseError(Exception):
    pass


def number(text, where):
    return command_bench.number(text, where, NoiseError)


def read_sweep(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise NoiseError("noise sweep is empty")
    names = lines[0].split()
    if names[:1] != ["frequency"] or "onoise_spectrum" not in names:
        raise NoiseError(f"noise sweep lacks frequency or onoise_spectrum: {lines[0].strip()!r}")
    column = names.index("onoise_spectrum")

    frequencies, densities = [], []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise NoiseError(f"garbled sweep line {line.strip()!r}")
        frequency = number(fields[0], f"sweep line {line.strip()!r}")
        density = number(fields[column], f"sweep line {line.strip()!r}")
        if density < 0:
            raise NoiseError(f"negative noise density in {line.strip()!r}")
        if frequencies and frequency <= frequencies[-1]:
            raise NoiseError(f"sweep frequencies do not rise at {line.strip()!r}")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise NoiseError("noise sweep has fewer than two points")
    return frequencies, densities


def read_log(text, temperature):
    failures = [line.strip() for line in text.splitlines() if FAILURE_LINE.search(line)]
    if failures:
        raise NoiseError(f"ngspice failed: {failures[0]}")

    lines = [line.strip() for line in text.splitlines()]
    compatibility = [match[1] for match in map(COMPATIBILITY_LINE.search, lines) if match]
    if not compatibility or "hs" not in compatibility[0].split():
        raise NoiseError("ngspice ran without the hs compatibility that the kit needs (signoff's start-up "
                         "file sets it, found through SPICE_USERINIT_DIR)")

    # every analysis must have run on sparse 1.3 at the run's temperature
    analyses = [match[1] for match in map(TEMPERATURE_LINE.match, lines) if match]
    solvers = [match[1] for match in map(SOLVER_LINE.match, lines) if match]
    if not analyses:
        raise NoiseError("no analysis was run")
    if len(solvers) != len(analyses) or any(solver != "SPARSE 1.3" for solver in solvers):
        raise NoiseError(f"expected sparse 1.3 for each of {len(analyses)} analyses, found {solvers}")
    for seen in analyses:
        if abs(number(seen, "the analysis temperature") - temperature) > 1e-6:
            raise NoiseError(f"simulated at {seen} C, not {temperature} C")

    if lines.count(SPOT_MARKER) != 1:
        raise NoiseError("spot contributions are missing")
    split = lines.index(SPOT_MARKER)
    scalars = read_values(lines[:split], "sweep")
    spot = read_values(lines[split + 1:], "spot")
    found = {}
    for name in ("r_kit", "c_kit", "onoise_total"):
        if name not in scalars:
            raise NoiseError(f"vector {name} is missing")
        found[name] = scalars[name]
    for name in ("frequency", "onoise_spectrum"):
        if name not in spot:
            raise NoiseError(f"spot vector {name} is missing")
    if abs(spot["frequency"] / SPOT_HZ - 1) > 1e-6:
        raise NoiseError(f"spot run at {spot['frequency']} Hz, not {SPOT_HZ} Hz")
    found["spot"] = spot["onoise_spectrum"]
    found["generators"] = {name: value for name, value in spot.items()
                           if name.startswith("onoise") and name != "onoise_spectrum"}
    if not found["generators"]:
        raise NoiseError("no noise contributions in the spot run")
    return found


def read_values(lines, where):
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match:
            continue
        if match[1] in values:
            raise NoiseError(f"{match[1]} is printed twice in the {where} output")
        values[match[1]] = number(match[2], f"{where} line {line!r}")
    return values


def devices(generators):
    # ngspice names a device's total (onoise_r.xdut.xr.rbody, onoise.m.xdut.x1.msky130_...) and
    # then each of its generators under that name with a suffix, so names that extend another are left out
    totals = {}
    for name, value in generators.items():
        if value < 0:
            raise NoiseError(f"negative noise from {name}")
        parent = re.match(r"(.+)[._][^._]+$", name)
        if parent and parent[1] in generators:
            continue
        path = re.sub(r"^onoise[._]", "", name).split(".")
        totals[".".join(path[1:]) or path[0]] = value
    return totals


def device_noise(totals, device):
    # a kit device is a subcircuit, whose elements (rhead and rbody) add in power
    parts = [value for name, value in totals.items() if name == device or name.startswith(device + ".")]
    return math.sqrt(sum(value * value for value in parts))


def spot_density(frequencies, densities, frequency):
    # straight lines on log-log axes between the grid points
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            if densities[index] == 0 or densities[index + 1] == 0:
                share = (frequency - low) / (high - low)
                return densities[index] + share * (densities[index + 1] - densities[index])
            share = math.log(frequency / low) / math.log(high / low)
            return densities[index] * (densities[index + 1] / densities[index]) ** share
    raise NoiseError(f"{frequency} Hz lies outside the sweep {frequencies[0]} to {frequencies[-1]} Hz")


def integrate(frequencies, densities, low, high):
    # power law in each step, as ngspice integrates its own total
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(f"sweep {frequencies[0]} to {frequencies[-1]} Hz does not cover {low} to {high} Hz")
    power = 0.0
    for index in range(len(frequencies) - 1):
        start, stop = max(frequencies[index], low), min(frequencies[index + 1], high)
        if stop <= start:
            continue
        first = spot_density(frequencies, densities, start) ** 2
        last = spot_density(frequencies, densities, stop) ** 2
        if first == 0 or last == 0:
            power += (stop - start) * (first + last) / 2
            continue
        ratio = stop / start
        exponent = math.log(last / first) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            power += first * start * math.log(ratio)
        else:
            power += first * start * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(power)


def resistor_expected(resistance, capacitance, temperature, frequency):
    return 1e-12 * Section(resistance, capacitance).resistor_noise_pa(frequency, temperature)


def section_resistor(netlist_text):
    """The instance of R in the section under test: the one res_high_po of the
    subcircuit eucaph from iin to n, whatever name the extraction gave it."""
    found, inside = [], False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "eucaph"
        elif words[0] == ".ends":
            inside = False
        elif inside and RESISTOR_MODEL in words and set(words[1:3]) == {"iin", "n"}:
            found.append(words[0])
    if len(found) != 1:
        raise NoiseError(f"{len(found)} resistors from iin to n in the subcircuit eucaph, not one")
    return "xdut." + found[0]


def figures(log_text, sweep_text, temperature, resistor_name="xdut.xr"):
    found = read_log(log_text, temperature)
    frequencies, densities = read_sweep(sweep_text)

    spot = spot_density(frequencies, densities, SPOT_HZ)
    if abs(spot / found["spot"] - 1) > SPOT_TOLERANCE:
        raise NoiseError(f"sweep gives {spot:.4g} A/sqrt(Hz) at {SPOT_HZ} Hz, the spot run {found['spot']:.4g}")
    total = integrate(frequencies, densities, *BAND_HZ)
    if abs(total / found["onoise_total"] - 1) > TOTAL_TOLERANCE:
        raise NoiseError(f"integral {total:.4g} A differs from ngspice's {found['onoise_total']:.4g} A")

    noise = devices(found["generators"])
    summed = math.sqrt(sum(value * value for value in noise.values()))
    if abs(summed / found["spot"] - 1) > SUM_TOLERANCE:
        raise NoiseError(f"devices add up to {summed:.4g} A/sqrt(Hz), the spot run gives {found['spot']:.4g}")
    resistor = device_noise(noise, resistor_name)
    if not resistor:
        raise NoiseError(f"the resistor {resistor_name} makes no noise in .noise")
    expected = resistor_expected(found["r_kit"], found["c_kit"], temperature, SPOT_HZ)
    largest = sorted(noise.items(), key=lambda item: -item[1])[:LARGEST]
    return {
        "spot_pa": 1e12 * spot,
        "total_na": 1e9 * total,
        "resistor_pa": 1e12 * resistor,
        "resistor_expected_pa": 1e12 * expected,
        "temperature_c": temperature,
        "r_kit_ohm": found["r_kit"],
        "c_kit_f": found["c_kit"],
        "largest_pa": [(device, 1e12 * value) for device, value in largest],
    }


def run(header, netlist, folder, temp):
    folder = Path(folder)
    paths = {"header": Path(header), "netlist": Path(netlist)}
    for name, path in paths.items():
        if not path.is_file():
            raise NoiseError(f"{name} file {path} not found")
    folder.mkdir(parents=True, exist_ok=True)
    sweep = folder / "noise_sweep.dat"
    sweep.unlink(missing_ok=True)

    deck = folder / "noise.sp"
    deck.write_text(DECK.format(
        **{name: path.resolve() for name, path in paths.items()},
        spot=SPOT_HZ, points=POINTS_PER_DECADE, low=BAND_HZ[0], high=BAND_HZ[1],
        sweep=sweep.name, marker=SPOT_MARKER,
    ))

    # stdout and stderr apart, because ngspice's unbuffered stderr can land inside a printed line
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(done.stdout)
    (folder / "noise.err").write_text(done.stderr)
    if done.returncode != 0:
        raise NoiseError(f"ngspice ended with code {done.returncode}, see {folder / 'noise.err'}")
    errors = [line.strip() for line in done.stderr.splitlines() if FAILURE_LINE.search(line)]
    if errors:
        raise NoiseError(f"ngspice failed: {errors[0]}")
    if not sweep.is_file():
        raise NoiseError(f"ngspice wrote no {sweep.name}")
    return figures(done.stdout, sweep.read_text(), float(temp), section_resistor(paths["netlist"].read_text()))
