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
1.89 V and 85 C with low R and C. The core (input stage, output stage, CMFB,
Cc and Rc) is simulated from its drawn layout's C-only extraction, with the
bias block, the DAC and the all-pass R and C as schematics. Every figure marked
extracted or model comes from `signoff run signoff/eucaph.toml` on the
circuits and drawing of commit 6c3a033 (run S below). Rows with 30 seeds give
the least and greatest seed, and the input resistance at 10 kHz gives the
least and greatest over 1.71, 1.8 and 1.89 V at each corner.

| parameter | conditions | tt / ss / ff | unit | source |
|---|---|---|---|---|
| f0 = 1/(2 pi R C) | kit R and C at the corner | 159.2 / 130.3 / 201.2 | kHz | extracted (ac) |
| -90 degree frequency, error from f0 | into a second section | -1.46 / -1.13 / -1.90 | % | extracted (ac) |
| magnitude deviation | 1 kHz to 1 MHz | 0.163 / 0.164 / 0.173 | dB | extracted (ac) |
| sine and square wave error | 10 uA pk-pk, 159 kHz sine, 1 MHz square | 1.00 / 1.02 / 1.05 | % of pk-pk | extracted (tran) |
| open-loop current gain | I(outn)/(I(p) - I(n)) at 10 Hz | 77.5 / 75.2 / 76.1 | dB | extracted (openloop) |
| gain-bandwidth product | | 16.5 / 17.9 / 15.5 | MHz | extracted (openloop) |
| phase margin | unity current feedback, as in the section | 64.3 / 68.5 / 60.5 | deg | extracted (loop) |
| gain margin | | 6.8 / 6.2 / 7.0 | dB | extracted (loop) |
| CMFB phase margin | | 89.2 / 90.1 / 89.1 | deg | extracted (cmfb) |
| input resistance at p | 10 kHz, 1.71 to 1.89 V | 52.2 to 55.2 / 42.1 to 45.2 / 72.3 to 75.9 | Ohm | extracted (rin) |
| input resistance at n | 10 kHz, 1.71 to 1.89 V | 64.1 to 67.6 / 45.9 to 52.2 / 71.6 to 77.1 | Ohm | extracted (rin) |
| input resistance at p, 30 seeds | 10 kHz | 30.9 to 83.1 / 18.1 to 74.8 / 52.3 to 129.1 | Ohm | extracted (rin) |
| input resistance at n, 30 seeds | 10 kHz | 11.9 to 96.0 / -181.6 to 85.7 / 27.0 to 97.3 | Ohm | extracted (rin) |
| output resistance, smallest output | 10 Hz | 21.3 / 20.7 / 18.7 | MOhm | extracted (rout) |
| output noise at iout | 159.15 kHz | 22.56 / 22.56 / 22.62 | pA/sqrt(Hz) | extracted (.noise in the model bench) |
| output noise at iout | 1 kHz to 1 MHz | 21.99 / 21.85 / 22.22 | nA rms | extracted (.noise in the model bench) |
| DC transfer error | iin -5 to +5 uA into a second section | 0.133 / 0.159 / 0.152 | % of 10 uA | extracted (window) |
| start-up time | supply and ibias together | 0.13 / 1.17 / 0 | us | extracted (startup) |
| supply power | input idle, ibias included | 1.28 / - / - | mW | extracted (startup) |
| DAC LSB | codes -31 to +31 | 70.5 / 69.1 / 71.5 | nA | schematic (dac) |

The input resistance misses the specification's 10 to 100 Ohm over 30 seeds
on five of 180 seeds (up to 129.1 Ohm at p at ff, and -181.6 Ohm at n at ss,
which is a negative input resistance). The gain-bandwidth product misses its
30 MHz at every corner and the gain margin the project's 10 dB. These rows
are open, and signoff/pending gives each with its figure. The square wave
overshoots by 24.1 / 25.3 / 31.1 % (tran, run S), against the plan's 15 %. The output noise rose
from about 17 pA/sqrt(Hz) before the second revision (run on commit b38e24d),
because the input cells gained a fold, a follower's feed and a larger static
sink. The 50 kOhm resistor adds 0.81 pA/sqrt(Hz) at tt, within 0.7 % of its
4kT/R current noise times 2 sC/(G + sC).

The plots are drawn by doc/plots.py (`make datasheet`) from its own runs of
the ac, loop, tran and trim benches on the circuits and drawing of run S.

![All-pass magnitude and phase at the three corners](datasheet_allpass.png)

![Loop gain at the corner with the least phase margin](datasheet_loop.png)

![Square-wave response at tt](datasheet_square.png)

## Offset and trim

The trim bench runs the production procedure below on 30 mismatch seeds at tt,
with ngspice as the tester, and keeps one ngspice session a seed so that every
code sees the same mismatch draw. In run S:

| figure | 30 seeds at tt | limit |
|---|---|---|
| offset at iout before trim (code 0) | -2098 to 1544 nA | printed |
| offset at iout after trim | 0.70 to 33.5 nA | at most 40 nA |
| trim range, the smaller side of codes -31 and +31 | 2053 to 2268 nA | at least 1200 nA |
| drift after trim, 27 C to -40 C and 85 C | up to 300 nA, 25 of 30 seeds over 40 | 40 nA (stretch, missed) |

The raw offset's sample sigma is 0.89 uA over these seeds, so the LSB is
70 nA and the range covers the largest seed (-2098 nA). The offset budget bench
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
agreement. In run S:

| figure | tt / ss / ff | source |
|---|---|---|
| -90 degree frequency, model | 156.96 / 128.88 / 197.58 kHz | model |
| -90 degree frequency, transistors | 156.89 / 128.80 / 197.42 kHz | extracted |
| agreement | 0.042 / 0.061 / 0.079 % (limit 1 %) | model |
| magnitude deviation, 1 kHz to 1 MHz | 0.146 / 0.136 / 0.158 dB | model |
| -90 degree frequency over the kit's R and C corners | 123.8 to 206.3 / 128.9 to 214.8 / 118.6 to 197.6 kHz | model |
| node X capacitance beside C (source excluded) | 58.2 / 59.9 / 56.6 fF | model, from the kit's R and C and the section's wire load |
| trimmed offset bound, half the largest DAC step | 35.3 / 34.6 / 35.8 nA | model, from the DAC's block run |

The spread over R and C is the model's answer with the corner's own core and
the kit's resistor and capacitor at typical and at each of their four
extremes. The loss of phase comes mostly from the finite gain-bandwidth
product (about f0/GBW) and from node X's capacitance.

## Layout

![The drawn core, 582.8 um by 242.5 um](layout.png)

The core's layout is described in the layout notes (doc/layout.rst).
