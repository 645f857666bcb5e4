"""Small-signal model of the EUCAPH all-pass section.

The core is a current amplifier, i(on) = -A(s) (i(p) - i(n)), with on returned to p.
Node X carries the source, its own capacitance, R to n and C to p:

    i(R) = v(X) / (R + Zn)
    i(C) = sC (v(X) - v(p)),  v(p) = Zp i(p),  i(p) = (i(C) + A i(R)) / (1 + A)
    i(on) = A / (1 + A) (i(R) - i(C))

outc copies on into the next section, whose input is the same network, through the
copy's own output admittance. With infinite gain, zero input impedances and no
parasitics T(s) = (G - sC) / (G + sC), and f-90 = 1 / (2 pi R C).
"""

import cmath
import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Core:
    gain: float = math.inf           # low-frequency current gain, linear
    gbw: float = math.inf            # gain-bandwidth product, Hz
    second_pole: float = math.inf    # Hz
    rin_p: float = 0.0               # ohm
    rin_n: float = 0.0               # ohm
    rout: float = math.inf           # outc output resistance, ohm
    cout: float = 0.0                # outc output capacitance, F

    def open_loop(self, s):
        if math.isinf(self.gbw):
            return math.inf
        if math.isinf(self.gain):
            first = s / (2 * math.pi * self.gbw)
            return 1 / (first * (1 + s / (2 * math.pi * self.second_pole)))
        dominant = 2 * math.pi * self.gbw / self.gain
        return self.gain / ((1 + s / dominant) * (1 + s / (2 * math.pi * self.second_pole)))

    def closed_loop(self, s):
        # A / (1 + A), exactly one for infinite gain
        gain = self.open_loop(s)
        return 1.0 if gain == math.inf else gain / (1 + gain)


@dataclass(frozen=True)
class Section:
    r: float                         # ohm
    c: float                         # F
    core: Core = Core()
    cx: float = 0.0                  # node X's own capacitance, F
    source_r: float = math.inf       # ohm
    source_c: float = 0.0            # F
    load: bool = False               # an equal section as the load

    def branch_admittances(self, s):
        # i(R) and i(C) per volt at X
        forward = self.core.closed_loop(s)
        y_r = 1 / (self.r + self.core.rin_n)
        y_c = s * self.c * (1 - self.core.rin_p * forward * y_r) / (1 + s * self.c * self.core.rin_p * (1 - forward))
        return y_r, y_c

    def input_admittance(self, s):
        y_r, y_c = self.branch_admittances(s)
        return s * self.cx + y_r + y_c

    def transfer(self, frequency):
        s = 2j * math.pi * frequency
        y_r, y_c = self.branch_admittances(s)
        y_source = (0.0 if math.isinf(self.source_r) else 1 / self.source_r) + s * self.source_c
        v_x = 1 / (y_source + s * self.cx + y_r + y_c)
        i_on = self.core.closed_loop(s) * (y_r - y_c) * v_x
        if not self.load:
            return i_on

        # outc's own admittance shares the current with the next section's input
        y_out = (0.0 if math.isinf(self.core.rout) else 1 / self.core.rout) + s * self.core.cout
        y_load = self.input_admittance(s)
        return i_on * y_load / (y_load + y_out)

    def phase_deg(self, frequency):
        return math.degrees(cmath.phase(self.transfer(frequency)))

    def f0(self):
        return 1 / (2 * math.pi * self.r * self.c)

    def f90(self):
        # the phase falls through -90 degrees once between f0 / 4 and 4 f0
        low, high = self.f0() / 4, self.f0() * 4
        if not self.phase_deg(low) > -90 > self.phase_deg(high):
            raise ModelError("the phase does not cross -90 degrees between f0 / 4 and 4 f0")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if self.phase_deg(middle) > -90:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def magnitude_db(self, frequency):
        return 20 * math.log10(abs(self.transfer(frequency)))

    def flatness_db(self, start=1e3, stop=1e6, points_per_decade=200):
        count = int(round(math.log10(stop / start) * points_per_decade))
        grid = [start * (stop / start) ** (index / count) for index in range(count + 1)]
        return max(abs(self.magnitude_db(frequency)) for frequency in grid)

    def resistor_noise_gain(self, frequency):
        # a noise current across R reaches iout as 2 sC / (G + sC) in the ideal section
        s = 2j * math.pi * frequency
        conductance = 1 / self.r
        return abs(2 * s * self.c / (conductance + s * self.c))

    def resistor_noise_pa(self, frequency, temperature_c):
        density = math.sqrt(4 * BOLTZMANN * (temperature_c + KELVIN) / self.r)
        return 1e12 * density * self.resistor_noise_gain(frequency)


def f90_spread(section, passives):
    """f-90 for each (R, C) pair of the kit's corners, with the same core."""
    return {name: Section(r, c, section.core, section.cx, section.source_r, section.source_c, section.load).f90()
            for name, (r, c) in passives.items()}


def trim(offset, dac):
    """Best code for a raw offset and a measured DAC, {code: current added at iout}."""
    code = min(dac, key=lambda code: abs(offset + dac[code]))
    return code, offset + dac[code]


def largest_step(dac):
    codes = sorted(dac)
    return max(dac[high] - dac[low] for low, high in zip(codes, codes[1:]))


def lsb(dac):
    return (dac[max(dac)] - dac[min(dac)]) / (max(dac) - min(dac))
