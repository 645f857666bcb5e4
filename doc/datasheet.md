# EUCAPH datasheet

EUCAPH is a first-order current-mode all-pass section for group-delay
equalisation in current-mode filter chains, built in SKY130 around a trimmed,
fully differential current-mode operational amplifier (COA). A current at iin
returns at iout as I (G - sC)/(G + sC), with R = 50 kOhm (res_high_po) and
C = 20 pF (cap_mim_m3_1), so the phase passes -90 degrees at
1/(2 pi R C) = 159.15 kHz and the magnitude stays flat. Each COA input is a
positive-feedback class-A cell whose input resistance is pulled toward zero
and kept positive. A 6-bit sign-magnitude current DAC, set from pins, trims
the output offset current in production.

## Pins

| pin | kind | function |
|---|---|---|
| iin | current in | section input (node X), near the input level of 0.9 to 1.1 V |
| iout | current out | section output, into the next section's iin |
| ibias | current in | 10 uA bias current, sourced into the pin from vdd |
| trim5 | logic in | sign: 0 adds current at n (iout rises), 1 at p (iout falls) |
| trim4 to trim0 | logic in | magnitude, 16, 8, 4, 2 and 1 LSB of about 70 nA |
| vdd, vss | supply | |

Logic levels are 0 and vdd. The code is held static in operation.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| bias current into ibias | | 10 | | uA |
| signal current at iin, for the window below | -5 | | 5 | uA |
| source at iin (as characterised) | | 10 MOhm and 0.2 pF | | |
| load at iout | | the next section's iin | | |

## Electrical characteristics

Each cell gives tt / ss / ff: tt is typical process at 1.8 V and 27 C, ss is
slow process at 1.71 V and -40 C with high R and C, and ff is fast process at
1.89 V and 85 C with low R and C. Every figure comes from a C-only extraction
of the drawn layout, in run M (`signoff run signoff/eucaph.toml` inside
`.ci/run` on commit d2d30fb) unless another run is named. The source column
names what was simulated: the macro (the whole drawn section into a second
drawn section), the core alone, the DAC with its bias block, or the blocks
(core, DAC and bias block with the kit's R and C and the macro's added wiring
as lumped capacitors, for the benches that open a loop inside the section).
Rows with 30 seeds give the least and greatest seed, and the input resistance
at 10 kHz gives the least and greatest over 1.71, 1.8 and 1.89 V at each
corner. The open-loop gain is also given at the ends of the supply and
temperature ranges, where each cell gives the least and greatest of the four
points at that process corner.

| parameter | conditions | tt / ss / ff | unit | source |
|---|---|---|---|---|
| f0 = 1/(2 pi R C) | kit R and C at the corner | 159.6 / 130.1 / 202.5 | kHz | macro (ac) |
| -90 degree frequency, error from f0 | into a second section | -1.49 / -1.13 / -1.95 | % | macro (ac) |
| magnitude deviation | 1 kHz to 1 MHz | 0.154 / 0.153 / 0.165 | dB | macro (ac) |
| sine and square wave error | 10 uA pk-pk, 159 kHz sine, 1 MHz square | 1.60 / 1.80 / 1.52 | % of pk-pk | macro (tran) |
| open-loop current gain | I(outn)/(I(p) - I(n)) at 10 Hz | 79.2 / 76.6 / 77.1 | dB | core (openloop) |
| open-loop current gain, ends of the ranges | 1.71 and 1.89 V, -40 and 85 C | 76.2 to 80.9 / 75.9 to 81.3 / 75.9 to 80.5 | dB | core (openloop) |
| gain-bandwidth product | | 16.4 / 18.0 / 15.4 | MHz | core (openloop) |
| phase margin | unity current feedback, as in the section | 63.7 / 67.9 / 59.9 | deg | blocks (loop) |
| gain margin | | 5.9 / 5.3 / 6.1 | dB | blocks (loop) |
| CMFB phase margin | | 89.1 / 89.9 / 89.0 | deg | blocks (cmfb) |
| input resistance at p | 10 kHz, 1.71 to 1.89 V | 52.4 to 55.1 / 41.5 to 45.3 / 72.8 to 75.6 | Ohm | core (rin) |
| input resistance at n | 10 kHz, 1.71 to 1.89 V | 66.5 to 69.5 / 48.0 to 55.1 / 75.1 to 79.5 | Ohm | core (rin) |
| input resistance at p, 30 seeds | 10 kHz | 27.8 to 107.9 / 17.7 to 99.5 / 47.3 to 177.6 | Ohm | core (rin) |
| input resistance at n, 30 seeds | 10 kHz | 36.8 to 90.9 / 23.1 to 77.8 / 28.5 to 97.3 | Ohm | core (rin) |
| output resistance, smallest output | 10 Hz | 21.9 / 21.1 / 19.4 | MOhm | core (rout) |
| output noise at iout | 159.15 kHz | 22.33 / 22.33 / 22.39 | pA/sqrt(Hz) | macro (.noise in the model bench) |
| output noise at iout | 1 kHz to 1 MHz | 21.78 / 21.63 / 22.00 | nA rms | macro (.noise in the model bench) |
| DC transfer error | iin -5 to +5 uA into a second section | 0.130 / 0.158 / 0.145 | % of 10 uA | macro (window) |
| start-up time | supply and ibias together | 0.13 / 1.17 / 0 | us | macro (startup) |
| supply power | input idle, ibias included | 1.288 / - / - | mW | macro (startup) |
| DAC LSB, smallest step | codes -31 to +31 | 70.5 / 71.4 / 69.9 | nA | DAC and bias (dac) |

The input resistance at p misses the specification's 10 to 100 Ohm over
30 seeds on 4 of 90 seeds (107.9 Ohm at tt and up to 177.6 Ohm at ff). At n
every seed of this draw lies within it (23.1 to 97.3 Ohm), but the spread
at n is that of p, so other draws can leave it. The gain-bandwidth product misses
its 30 MHz at every corner and the gain margin the project's 10 dB. These rows
are open, and signoff/pending gives each with its figure. The square wave
overshoots by 31.0 / 30.0 / 36.0 % (tran, run M), against the plan's 15 %;
the MIM bottom plates on p raised it from 21.9 % at tt with the blocks drawn
and no wiring of the macro (tran bench on a clone of commit bce389a).
At the crossings of the ranges (doc/crossings.rst), the outp half's pfet
cascodes leave saturation at slow process, 85 C and 1.71 V, and the outn and
outc cascodes near the top of the window at fast process, 85 C and 1.89 V
with high R and C, by up to 49 mV; the transfer, all-pass and gain figures
hold at both.
The 50 kOhm resistor adds 0.81 pA/sqrt(Hz) at tt, within 0.7 % of its 4kT/R
current noise times 2 sC/(G + sC).

The plots are drawn by doc/plots.py (`make datasheet`) from its own runs of
the ac, loop, tran and trim benches on the circuits and drawing of run M.

![All-pass magnitude and phase at the three corners](datasheet_allpass.png)

![Loop gain at the corner with the least phase margin](datasheet_loop.png)

![Square-wave response at tt](datasheet_square.png)

## Offset and trim

The trim bench runs the production procedure below on 30 mismatch seeds at tt,
with ngspice as the tester, and keeps one ngspice session a seed so that every
code sees the same mismatch draw. In run M, on the macro's extraction:

| figure | 30 seeds at tt | limit |
|---|---|---|
| offset at iout before trim (code 0) | -1435 to 1251 nA | printed |
| offset at iout after trim | 2.36 to 35.0 nA | at most 40 nA |
| trim range, the smaller side of codes -31 and +31 | 2001 to 2283 nA | at least 1200 nA |
| drift after trim, 27 C to -40 C and 85 C | up to 205.3 nA, 19 of 30 seeds over 40 | 40 nA (stretch, missed) |

The raw offset's sample sigma is 0.70 uA over these seeds (0.89 uA with the
draws of the drawn core alone, up to -2098 nA, on commit 6c3a033), so the LSB
is 70 nA and the range covers the largest seed. The offset budget bench
(`make offset-budget`, on the schematic of commit 4f43f62 at tt) puts 0.36 uA
on each input cell, 0.32 uA on the conveying mirrors and 0.32 uA on each of
the outn half and the outc copy. The trimmed offset holds, but the offset
follows temperature, so a part trimmed at 27 C drifts by several LSB at the
ends of the range.

![Offset before and after trim, 30 seeds at tt](datasheet_offset.png)

## Trim procedure in production

The procedure is production/eucaph_trim.py. The tester measures the output
offset current at iout with the input idle and the next section as load.

1. Measure at codes -16, 0 and +16 and fit a line by least squares.
2. Refuse the part if the slope is not positive, lies outside 0.6 to 1.5 times
   70 nA a code, the three readings are not monotonic, or they scatter about
   the line by more than 0.5 LSB.
3. Solve the line for the code that nulls the offset. A solved code beyond
   +-31 refuses the part as out of range, and says by how much.
4. Measure that code and its neighbours. Every one-code step must lie within
   -0.25 to 3 LSB. Where the readings do not change sign, step on toward the
   sign change, at most four codes.
5. Keep the measured code with the smallest offset.

The command reads the tester's log, a CSV file with the header `code,iout_a`
and the offset in amperes:

    python3 production/eucaph_trim.py part.csv

| exit | output | meaning |
|---|---|---|
| 0 | `code = N`, `iout_a = ...` | trimmed, program code N |
| 1 | `refused: ...` and the readings as CSV | the part is rejected, with the cause |
| 2 | one line on stderr | the log is unreadable (header, units, a field, a code logged twice) |
| 3 | `measure ...` | measure these codes, add them to the log and run again |

A missing or non-finite reading refuses the part, and a value above 1 mA is
taken as a log in the wrong unit. The tests cover an ideal DAC, a DAC with one
LSB of differential error at the major carry, offsets near either end of the
range, and garbled logs (noise of several LSB, a missing reading, a swapped
sign, a stuck reading, nanoamperes logged as amperes). The checks catch
readings that are wrong by several LSB, but noise near one LSB can pass them,
so each reading must be averaged to well under one LSB.

## Model

model/eucaph_model.py gives the section's T(s) from the core's open-loop gain,
gain-bandwidth product and second pole, the input resistances at p and n,
node X's capacitance, the output admittance of outc, the source and the next
section as load, with the corner's own R and C. The model bench
(benches/model.py) takes each of these from its own block simulations at the
corner, simulates the section's transistor AC beside them and prints the
agreement. In run M, on the macro's extraction:

| figure | tt / ss / ff | source |
|---|---|---|
| -90 degree frequency, model | 157.39 / 128.75 / 198.83 kHz | model |
| -90 degree frequency, transistors | 157.26 / 128.64 / 198.58 kHz | macro |
| agreement | 0.082 / 0.091 / 0.125 % (limit 1 %) | model |
| magnitude deviation, 1 kHz to 1 MHz | 0.142 / 0.131 / 0.154 dB | model |
| -90 degree frequency over the kit's R and C corners | 123.7 to 207.7 / 128.8 to 216.2 / 118.5 to 198.8 kHz | model |
| node X capacitance beside C (source excluded) | 47.5 / 49.1 / 45.8 fF | model, from the kit's R and C and every capacitor that the macro's extraction puts on iin |
| trimmed offset bound, half the largest DAC step | 35.3 / 35.8 / 35.0 nA | model, from the DAC's block run |

The spread over R and C is the model's answer with the corner's own core and
the kit's resistor and capacitor at typical and at each of their four
extremes. The loss of phase comes mostly from the finite gain-bandwidth
product (about f0/GBW) and from node X's capacitance.

## Layout

![The drawn macro, 586.4 um by 388.0 um](layout_macro.png)

Every block of the section is drawn, and the macro eucaph places them with
the all-pass R and C and the op termination. Its abstract (LEF, written by
Magic from the layout) gives the pins below; the layout notes
(doc/layout.rst) give the floor plan, the matching and the extracted
capacitance at the sensitive nodes.

| cell | width x height | area |
|---|---|---|
| eucaph (macro) | 586.4 x 388.0 um | 0.228 mm2 |
| eucaph_core | 582.8 x 242.5 um | 0.141 mm2 |
| eucaph_trimdac | 219.5 x 102.7 um | 0.023 mm2 |
| eucaph_bias | 73.4 x 28.9 um | 0.002 mm2 |

| pin | metal | place on the macro (um, from its lower left corner) |
|---|---|---|
| iin | metal4 | right edge, y 119.2 to 119.8 |
| iout | metal4 | right edge, y 232.8 to 233.4 |
| ibias | metal4 | left edge, y 127.5 to 128.0 |
| trim5 to trim0 | metal3 | bottom edge, 0.5 um wide at x 401.3, 402.3, 403.3, 404.3, 405.3 and 406.3 |
| vdd | metal4 | right edge, y 132.5 to 136.5 |
| vss | metal4 | right edge, y 137.0 to 141.0 |

The abstract obstructs metal1 to metal4 over their drawn extent only and
leaves metal5 open. Routing over the macro on metal4 or metal5 must be kept
off the capacitor array (it couples onto iin and p) and off the core's
trunks at the right of the core (the gain nodes lie above 20 MOhm).
