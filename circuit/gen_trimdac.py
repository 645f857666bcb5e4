#!/usr/bin/env python3
"""Rewrite the repeated reference and unit source lines of eucaph_trimdac.spice."""

import pathlib

NETLIST = pathlib.Path(__file__).with_name("eucaph_trimdac.spice")
BEGIN = "* begin of lines written by gen_trimdac.py"
END = "* end of lines written by gen_trimdac.py"

UNIT_W = 1.2
UNIT_L = 20
REFERENCE_UNITS = 32
BIT_WEIGHTS = [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]


def pfet(name, drain, gate, w, l, reason=""):
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    line = (f"x{name} {drain} {gate} vdd vdd sky130_fd_pr__pfet_01v8 w={w:g} l={l:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return line + (f" $ {reason}" if reason else "")


def generated_lines():
    lines = ["* reference diode"]
    for index in range(1, REFERENCE_UNITS + 1):
        reason = "same unit as the sources, so the mirror ratio is 1 per unit" if index == 1 else ""
        lines.append(pfet(f"mref{index:02d}", "iref", "iref", UNIT_W, UNIT_L, reason))
    lines.append("")
    lines.append("* unit sources")
    for bit, weight in BIT_WEIGHTS:
        for index in range(1, weight + 1):
            reason = ""
            if bit == 4 and index == 1:
                reason = "24 um2 for 1.3 % sigma at 70 na, l=20 holds it within 0.3 % from 0.85 to 1.2 v"
            lines.append(pfet(f"mu{bit}_{index:02d}", f"bit{bit}", "iref", UNIT_W, UNIT_L, reason))
    return lines


def main():
    text = NETLIST.read_text().splitlines()
    start = text.index(BEGIN)
    stop = text.index(END)
    text[start + 1:stop] = generated_lines()
    NETLIST.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
