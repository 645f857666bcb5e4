#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import eucaph_model  # noqa: E402
import command_bench  # noqa: E402
import section_noise  # noqa: E402
from eucaph_model import Core, ModelError, Section  # noqa: E402

SOURCE_R = 10e6
SOURCE_C = 0.2e-12
CODE_LIMIT = 31

FIGURE_LINE = re.compile(r"^figure (\w+) (\S+)\s*$")
FAILURE_LINE = re.compile(r"error|aborted|singular matrix|timestep too small|transient op|no such vector", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
PASSIVE_CORNERS = {
    "typical": ("nom", "nom", "typical", "typical"),
    "r_low_c_low": ("low", "low", "low", "low"),
    "r_low_c_high": ("low", "high", "low", "high"),
    "r_high_c_low": ("high", "low", "high", "low"),
    "r_high_c_high": ("high", "high", "high", "high"),
}

CORE_DECK = """\
eucaph model: core gain, input impedances and outc admittance
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* every core has its own bias, because a driven core moves shared bias lines
* enough to read several ohms at another core's input
iibd vdd vbnd 10u
xbiasd vbnd vbpd vcnd vcpd irefd vdd 0 eucaph_bias
vrefd irefd vdd 0
iinp 0 dp dc 0 ac 0.5
iinn 0 dn dc 0 ac -0.5
xdiff dp dn dop don doc vbpd vbnd vcnd vcpd vdd 0 cm_diff cm_diff eucaph_core
vdon don dox 0
ldiff dox dp 1e6
cdiff dox 0 1
vdoc doc 0 1.0

iibp vdd vbnp 10u
xbiasp vbnp vbpp vcnp vcpp irefp vdd 0 eucaph_bias
vrefp irefp vdd 0
iinp2 0 pp dc 0 ac 1
xp pp pn pop pon poc vbpp vbnp vcnp vcpp vdd 0 cm_p cm_p eucaph_core
lp pon pp 1e6
cp pon 0 1
vpoc poc 0 1.0

iibn vdd vbnn 10u
xbiasn vbnn vbpn vcnn vcpn irefn vdd 0 eucaph_bias
vrefn irefn vdd 0
iinn2 0 nn dc 0 ac 1
xn np nn nop non noc vbpn vbnn vcnn vcpn vdd 0 cm_n cm_n eucaph_core
ln non np 1e6
cn non 0 1
vnoc noc 0 1.0

* outc driven at the input level, where the next section holds it
iibo vdd vbno 10u
xbiaso vbno vbpo vcno vcpo irefo vdd 0 eucaph_bias
vrefo irefo vdd 0
xo op on oop oon ooc vbpo vbno vcno vcpo vdd 0 cm_o cm_o eucaph_core
lo oon op 1e6
co oon 0 1
vooc ooc 0 dc 1.0 ac 0

* outp terminated as in the section
xmtd dop vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdd dop dop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtp pop vbpp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdp pop pop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn nop vbpn vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdn nop nop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmto oop vbpo vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdo oop oop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let level = v(op)
alter vooc dc = $&level
op
ac dec 50 1 1g
let gaindb = db(i(vdon))
let gainph = 180/pi*cph(i(vdon))
meas ac gain_db find gaindb at=10
meas ac gbw when gaindb=0 fall=1
meas ac phase_low find gainph at=10
meas ac phase_gbw find gainph when gaindb=0 fall=1
let rp = real(v(pp))
let rn = real(v(nn))
meas ac rin_p find rp at=10k
meas ac rin_n find rn at=10k
echo figure gain_db $&gain_db
echo figure gbw $&gbw
echo figure phase_low $&phase_low
echo figure phase_gbw $&phase_gbw
echo figure rin_p $&rin_p
echo figure rin_n $&rin_n

* outc alone
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @iinp2[acmag] = 0
alter @iinn2[acmag] = 0
alter @vooc[acmag] = 1
ac lin 1 10 10
let gout = -real(i(vooc))
echo figure gout $&gout
ac lin 1 159.15k 159.15k
let cout = -imag(i(vooc))/(2*pi*frequency)
echo figure cout $&cout
.endc
.end
"""

SECTION_DECK = """\
eucaph model: section into a second section, and the kit r and c
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
iib vdd ibias 10u
iibl vddl ibiasl 10u

* source: ideal ac current with 10 MOhm and 0.2 pF that draws no dc current
isrc 0 iin dc 0 ac 1
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p

vcode code 0 0
rt5 code t5 1k
rt4 code t4 1k
rt3 code t3 1k
rt2 code t2 1k
rt1 code t1 1k
rt0 code t0 1k

xdut iin iout ibias t5 t4 t3 t2 t1 t0 vdd 0 eucaph
vprobe iout ldin 0
xload ldin ldout ibiasl 0 0 0 0 0 0 vddl 0 eucaph
vldout ldout 0 1.0

* kit r and c, each end driven in turn
xra ra rb 0 sky130_fd_pr__res_high_po w=1 l=152.7
vra ra 0 dc 1 ac 0
vrb rb 0 0
xca ca cb sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
vca ca 0 dc 0 ac 0
vcb cb 0 0

.control
set num_threads=1
op
let offset = i(vprobe)
let level_n = v(xdut.n)
let level_p = v(xdut.p)
let rkit = -1/i(vra)
echo figure offset $&offset
echo figure level_n $&level_n
echo figure level_p $&level_p
echo figure r $&rkit

ac dec 200 100 100meg
let phase = 180/pi*cph(i(vprobe))
meas ac f90 when phase=-90
echo figure f90 $&f90

alter @isrc[acmag] = 0
alter vra dc = 0
alter @vra[acmag] = 1
alter @vca[acmag] = 1
ac lin 1 159.15k 159.15k
let omega = 2*pi*frequency
let cr = -imag(i(vra))/omega
let c = 9*imag(i(vcb))/omega
let ctop = -9*imag(i(vca))/omega - c
echo figure c_r_end $&cr
echo figure c $&c
echo figure c_top $&ctop
.endc
.end
"""

PASSIVE_DECK = """\
eucaph model: kit r and c
.include {header}

xrk rk 0 0 sky130_fd_pr__res_high_po w=1 l=152.7
vrk rk 0 dc 1
xck ck 0 sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
vck ck 0 dc 0 ac 1

.control
set num_threads=1
op
let r = -1/i(vrk)
echo figure r $&r
ac lin 1 159.15k 159.15k
let c = -9*imag(i(vck))/(2*pi*frequency)
echo figure c $&c
.endc
.end
"""

DAC_DECK = """\
eucaph model: trim dac into the input levels
.include {header}
.include {netlist}

.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0

vdd vdd 0 {{vdd}}
iib vdd ibias 10u
xbias ibias vbp vcn vcp iref vdd 0 eucaph_bias
xdac n p iref t5 t4 t3 t2 t1 t0 vdd 0 eucaph_trimdac
vn n 0 {level_n}
vp p 0 {level_p}

vs5 s5 0 {{c5*vdd}}
rt5 s5 t5 1k
vs4 s4 0 {{c4*vdd}}
rt4 s4 t4 1k
vs3 s3 0 {{c3*vdd}}
rt3 s3 t3 1k
vs2 s2 0 {{c2*vdd}}
rt2 s2 t2 1k
vs1 s1 0 {{c1*vdd}}
rt1 s1 t1 1k
vs0 s0 0 {{c0*vdd}}
rt0 s0 t0 1k

.control
set num_threads=1
optran 1 1 1 0 0 0
let code = -31
while code le 31
  let magnitude = abs(code)
  let bit5 = code lt 0
  let bit4 = floor(magnitude/16)
  let bit3 = floor(magnitude/8) - 2*bit4
  let bit2 = floor(magnitude/4) - 4*bit4 - 2*bit3
  let bit1 = floor(magnitude/2) - 8*bit4 - 4*bit3 - 2*bit2
  let bit0 = magnitude - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  alterparam c5 = $&bit5
  alterparam c4 = $&bit4
  alterparam c3 = $&bit3
  alterparam c2 = $&bit2
  alterparam c1 = $&bit1
  alterparam c0 = $&bit0
  reset
  op
  let into_n = i(vn)
  let into_p = i(vp)
  echo figure n_$&magnitude$&bit5 $&into_n
  echo figure p_$&magnitude$&bit5 $&into_p
  setplot const
  let code = code + 1
end
.endc
.end
"""


class BenchError(Exception):
    pass


def read_figures(lines, expected, what):
    failures = [line.strip() for line in lines if FAILURE_LINE.search(line)]
    if failures:
        raise BenchError(f"{what}: {failures[0]}")
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{what}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{what}: {name} is not finite")
        if name in figures:
            raise BenchError(f"{what}: {name} printed twice")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"{what}: no figure {', '.join(missing)}")
    return figures


def simulate(folder, name, deck, expected):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        env={**os.environ, "HOME": str(folder)},
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice ended with code {result.returncode}")
    return read_figures(result.stdout.splitlines(), expected, name)


def wire_load(netlist):
    """Capacitance that the section's own netlist puts on iin, every capacitor of
    the subcircuit eucaph with iin on either end, as the extraction writes them."""
    total, found, inside = 0.0, False, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "eucaph"
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and "iin" in (word.lower() for word in words[1:3]):
            if len(words) < 4:
                raise BenchError(f"garbled capacitor on iin: {line.strip()!r}")
            total += capacitance(words[3], line)
    if not found:
        raise BenchError(f"{netlist} holds no subcircuit eucaph")
    return total


def capacitance(text, line):
    text = text.lower()
    scale = SUFFIX.get(text[-1], 1.0)
    try:
        value = float(text[:-1] if text[-1] in SUFFIX else text) * scale
    except ValueError:
        raise BenchError(f"garbled capacitor on iin: {line.strip()!r}") from None
    if not (math.isfinite(value) and value >= 0):
        raise BenchError(f"garbled capacitor on iin: {line.strip()!r}")
    return value


def second_pole(gbw, phase_low, phase_gbw):
    """Pole that explains the phase at the unity-gain frequency beyond the dominant one."""
    excess = (phase_gbw - phase_low) % 360 - 360
    if not -270 < excess < -90:
        return math.inf
    return gbw / math.tan(math.radians(-excess - 90))


def passive_header(header, corner):
    res, cap, res_file, cap_file = PASSIVE_CORNERS[corner]
    text = header.read_text()
    text, found_r = re.subn(r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice", text)
    text, found_c = re.subn(r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice", text)
    text, found_rc = re.subn(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                             lambda match: f"rescap/res_{res_file}__cap_{cap_file}{match.group(1) or ''}.spice", text)
    if not (found_r and found_c and found_rc):
        raise BenchError("the header names no resistor and capacitor corner files to swap")
    return text


def check_output_admittance(conductance, capacitance):
    # a negative part would make outc an active load, which the model does not describe
    if conductance <= 0:
        raise BenchError(f"outc's output conductance reads {conductance:.4g} S, not positive")
    if capacitance < 0:
        raise BenchError(f"outc's output capacitance reads {capacitance:.4g} F, negative")


def dac_table(figures):
    table = {}
    for code in range(-CODE_LIMIT, CODE_LIMIT + 1):
        key = f"{abs(code)}{int(code < 0)}"
        # current into n raises iout and current into p lowers it
        table[code] = figures[f"n_{key}"] - figures[f"p_{key}"]
    zero = table[0]
    return {code: value - zero for code, value in table.items()}


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    paths = command_bench.input_paths(BenchError)
    run = paths["SIGNOFF_DIR"]
    header, netlist = paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # block runs
    core = simulate(run, "model_core", CORE_DECK.format(header=header, netlist=netlist),
                    ("gain_db", "gbw", "phase_low", "phase_gbw", "rin_p", "rin_n", "gout", "cout"))
    section = simulate(run, "model_section", SECTION_DECK.format(header=header, netlist=netlist),
                       ("offset", "level_n", "level_p", "r", "f90", "c_r_end", "c", "c_top"))
    dac_figures = simulate(run, "model_dac", DAC_DECK.format(header=header, netlist=netlist,
                                                             level_n=section["level_n"], level_p=section["level_p"]),
                           [f"{side}_{abs(code)}{int(code < 0)}" for side in "np"
                            for code in range(-CODE_LIMIT, CODE_LIMIT + 1)])
    passives = {}
    for corner in PASSIVE_CORNERS:
        corner_header = run / f"header_{corner}.spice"
        corner_header.write_text(passive_header(header, corner))
        figures = simulate(run, f"model_kit_{corner}", PASSIVE_DECK.format(header=corner_header), ("r", "c"))
        passives[corner] = (figures["r"], figures["c"])

    noise = section_noise.run(header, netlist, run / "noise", temperature)

    # the model at this corner
    check_output_admittance(core["gout"], core["cout"])
    gbw = core["gbw"]
    model_core = Core(
        gain=10 ** (core["gain_db"] / 20),
        gbw=gbw,
        second_pole=second_pole(gbw, core["phase_low"], core["phase_gbw"]),
        rin_p=core["rin_p"],
        rin_n=core["rin_n"],
        rout=1 / core["gout"],
        cout=core["cout"],
    )
    cx = section["c_r_end"] + section["c_top"] + wire_load(netlist)
    model = Section(section["r"], section["c"], model_core, cx, SOURCE_R, SOURCE_C, load=True)
    f90 = model.f90()
    agreement = 100 * abs(f90 / section["f90"] - 1)
    spread = eucaph_model.f90_spread(model, passives)

    dac = dac_table(dac_figures)
    code, trimmed = eucaph_model.trim(section["offset"], dac)

    # figures
    report("f90_agree_pct", agreement)
    report("f90_khz", f90 / 1e3, 6)
    report("f90_transistor_khz", section["f90"] / 1e3, 6)
    report("f0_khz", model.f0() / 1e3, 6)
    report("f90_err_pct", 100 * (f90 / model.f0() - 1))
    report("flatness_db", model.flatness_db())
    report("gain_db", core["gain_db"])
    report("gbw_mhz", gbw / 1e6)
    if math.isinf(model_core.second_pole):
        print("note: the phase at the unity-gain frequency shows no second pole", flush=True)
    else:
        report("second_pole_mhz", model_core.second_pole / 1e6)
    report("rin_p_ohm", model_core.rin_p)
    report("rin_n_ohm", model_core.rin_n)
    report("rout_mohm", model_core.rout / 1e6)
    report("cout_ff", model_core.cout * 1e15)
    report("cx_ff", cx * 1e15)
    report("r_kohm", model.r / 1e3)
    report("c_pf", model.c * 1e12)
    report("f90_spread_min_khz", min(spread.values()) / 1e3, 6)
    report("f90_spread_max_khz", max(spread.values()) / 1e3, 6)
    report("offset_raw_na", 1e9 * section["offset"])
    report("lsb_na", 1e9 * eucaph_model.lsb(dac))
    report("largest_step_na", 1e9 * eucaph_model.largest_step(dac))
    report("offset_trimmed_na", 1e9 * abs(trimmed))
    report("trim_bound_na", 1e9 * eucaph_model.largest_step(dac) / 2)
    print(f"code = {code}", flush=True)
    report("noise_spot_pa", noise["spot_pa"])
    report("noise_total_na", noise["total_na"])
    report("noise_resistor_pa", noise["resistor_pa"])
    report("resistor_noise_pa", model.resistor_noise_pa(section_noise.SPOT_HZ, temperature))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, section_noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
