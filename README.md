# EUCAPH

EUCAPH is a trimmed, fully differential current-mode operational amplifier
(COA) in SKY130 with a first-order current-mode all-pass section built around
it, for group-delay equalisation in current-mode filter chains. The section
takes a current at iin and returns I (G - sC)/(G + sC) at iout, with its
-90 degree point at 1/(2 pi R C) = 159.15 kHz (R = 50 kOhm res_high_po,
C = 20 pF cap_mim_m3_1). Each input of the COA is a positive-feedback class-A
cell that pulls the input resistance toward zero while keeping it positive. A
6-bit sign-magnitude DAC, set from pins, trims the output offset current.

```
                 R 50k
 iin ---X-------/\/\/\------ n --+----------------------------------+
        |                        |  input cells    gp   class-AB  op --+--> termination
        +------||----------- p --+  (each into     gn   output    on --+
          C 20p (c1 on p)        |   both gain          stage    outc -+--> iout
                                 |   nodes), CMFB                      |
                                 +--------- on returns to p -----------+
 trim5..0 --> trim DAC --> n or p            ibias --> bias --> all blocks
```

| pin | kind | function | metal | place on the macro (um) |
|---|---|---|---|---|
| iin | current in | section input (node X) | metal4 | right edge, y 119.2 to 119.8 |
| iout | current out | section output, into the next section's iin | metal4 | right edge, y 232.8 to 233.4 |
| ibias | current in | 10 uA bias current, sourced into the pin from vdd | metal4 | left edge, y 127.5 to 128.0 |
| trim5 | logic in | sign: 0 adds current at n (iout rises), 1 at p (iout falls) | metal3 | bottom edge, x 401.3 to 401.8 |
| trim4 to trim0 | logic in | magnitude, 16, 8, 4, 2, 1 LSB of 70 nA | metal3 | bottom edge, x 402.3 to 406.8, 1 um apart |
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C | metal4 | right edge, y 132.5 to 136.5 and 137.0 to 141.0 |

The circuit is hand-written SPICE, one block a file in circuit/; the trim DAC's
repeated unit lines are written by circuit/gen_trimdac.py (`make trimdac`).
The benches in benches/ are plain ngspice decks with their post scripts, and
command benches for the trim search, the offset budget and the model. The
section's small-signal model is model/eucaph_model.py, and the production trim
procedure is production/eucaph_trim.py. The datasheet is doc/datasheet.md.

## Results

The whole section is drawn (doc/layout.rst): the core, the bias block and the
trim DAC each by its own script, and the macro eucaph, which places them and
draws the all-pass R and C and the op termination, with its pins and its
abstract.

![The drawn macro, 586.4 um by 388.0 um](doc/layout_macro.png)

| cell | width x height (um) | area (um2) |
|---|---|---|
| eucaph (macro) | 586.4 x 388.0 | 227 500 |
| eucaph_core | 582.8 x 242.5 | 141 300 |
| eucaph_trimdac | 219.5 x 102.7 | 22 540 |
| eucaph_bias | 73.4 x 28.9 | 2 120 |

Each cell gives tt / ss / ff (tt 1.8 V 27 C, ss 1.71 V -40 C with high R and
C, ff 1.89 V 85 C with low R and C). The netlist column says what each row
simulates, all C-only extractions: the macro (the whole drawn section, flat,
with the load section drawn as well), the core alone, the DAC with the bias
block, or the blocks (core, DAC and bias block with the kit's R and C, and
what the macro's extraction adds on p, n, iin and op as lumped capacitors),
for the benches that open a loop inside the section. The figures come from
run M, `signoff run signoff/eucaph.toml` inside `.ci/run` on a fresh clone of
commit d2d30fb. The input-resistance rows run at 1.71, 1.8 and 1.89 V at each
corner and gain_ranges at 1.71 and 1.89 V and at -40 and 85 C, and their
cells give the least and greatest of those points; rows with samples ran 30
fixed seeds at each of their corners, and their cells give the least and
greatest seed. The model column is printed by the model bench in run M.

| row | limit | netlist | extracted | model | state |
|---|---|---|---|---|---|
| function_tt (tran, % of pk-pk) | <= 3 | macro | 1.60 / - / - | - | met |
| function (tran, % of pk-pk) | <= 3 | macro | 1.60 / 1.80 / 1.52 | - | met |
| gain (openloop, dB) | >= 75 | core | 79.2 / 76.6 / 77.1 | - | met |
| gbw (openloop, MHz) | >= 30 | core | 16.4 / 18.0 / 15.4 | - | pending |
| rin_p (rin, Ohm at 10 kHz, 1.71 to 1.89 V) | 10 to 100 | core | 52.4 to 55.1 / 41.5 to 45.3 / 72.8 to 75.6 | - | met |
| rin_n (rin, Ohm at 10 kHz, 1.71 to 1.89 V) | 10 to 100 | core | 66.5 to 69.5 / 48.0 to 55.1 / 75.1 to 79.5 | - | met |
| rin_p_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | core | 51.2 to 51.4 / 33.7 to 40.7 / 68.1 to 68.6 | - | met |
| rin_n_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | core | 54.4 to 54.8 / 39.5 to 45.2 / 68.1 to 69.1 | - | met |
| rin_p_mismatch (30 seeds, Ohm) | 10 to 100 | core | 27.8 to 107.9 / 17.7 to 99.5 / 47.3 to 177.6 | - | pending |
| rin_n_mismatch (30 seeds, Ohm) | 10 to 100 | core | 36.8 to 90.9 / 23.1 to 77.8 / 28.5 to 97.3 | - | met |
| phase_margin (loop, deg) | >= 55 | blocks | 63.7 / 67.9 / 59.9 | - | met |
| cmfb_phase_margin (cmfb, deg) | >= 45 | blocks | 89.1 / 89.9 / 89.0 | - | met |
| startup (startup, us) | <= 20 | macro | 0.13 / 1.17 / 0 | - | met |
| power (startup, mW) | <= 1.3 | macro | 1.288 / - / - | - | met |
| offset_untrimmed (trim, 30 seeds, nA) | printed | macro | -1435 to 1251 / - / - | - | printed |
| offset_trimmed (trim, 30 seeds, nA) | <= 40 | macro | 2.36 to 35.0 / - / - | - | met |
| trim_range (trim, 30 seeds, nA) | >= 1200 | macro | 2001 to 2283 / - / - | - | met |
| dac_monotonic (dac, smallest step, nA) | > 0 | DAC and bias | 70.5 / 71.4 / 69.9 | - | met |
| dac_monotonic_mismatch (30 seeds, nA) | > 0 | DAC and bias | 61.3 to 71.3 / - / - | - | met |
| allpass_f90 (ac, %) | -2 to 2 | macro | -1.49 / -1.13 / -1.95 | -1.41 / -1.04 / -1.83 | met |
| allpass_flatness (ac, dB) | <= 0.3 | macro | 0.154 / 0.153 / 0.165 | - | met |
| model_agreement (model, %) | <= 1 | macro | - / - / - | 0.082 / 0.091 / 0.125 | met |
| rout (stretch, Mohm) | >= 10 | core | 21.9 / 21.1 / 19.4 | - | met |
| offset_drift (stretch, trim, 30 seeds, nA) | <= 40 | macro | 4.79 to 205.3 / - / - | - | missed |
| headroom (project, smallest Vds - Vdsat, mV) | >= 0 | macro | 82.7 / 23.7 / 54.7 | - | met |
| gain_ranges (project, openloop at 1.71 and 1.89 V, -40 and 85 C, dB) | >= 75 | core | 76.2 to 80.9 / 75.9 to 81.3 / 75.9 to 80.5 | - | met |
| gain_margin (project, loop, dB) | >= 10 | blocks | 5.87 / 5.31 / 6.10 | - | pending |
| window_error (project, DC iin +-5 uA, % of 10 uA) | <= 3 | macro | 0.130 / 0.158 / 0.145 | - | met |
| window_saturation (project, every device of the section, mV) | >= 0 | macro | 81.4 / 23.7 / 53.2 | - | met |

The drawn blocks' own configurations (signoff/eucaph_core.toml,
signoff/eucaph_bias.toml, signoff/eucaph_trimdac.toml and
signoff/eucaph_macro.toml) each ended SIGNOFF PASS in the same `.ci/run`:
zero DRC errors in KLayout and Magic and an LVS match for every cell, the
macro's abstract through the lef check, the planted layout faults of the core
and of the macro caught, and each block's own row at the three corners:

| configuration | row | limit | tt / ss / ff |
|---|---|---|---|
| eucaph_core | core_gain (dB) | >= 75 | 79.2 / 76.6 / 77.1 |
| eucaph_bias | bias_margin (replica cascodes, mV) | >= 0 | 128.1 / 72.6 / 133.4 |
| eucaph_trimdac | trimdac_monotonic (DAC alone, smallest step, nA) | > 0 | 69.8 / 69.7 / 69.8 |
| eucaph_macro | macro_f90 (ac on the macro, %) | -2 to 2 | -1.49 / -1.13 / -1.95 |

Against the drawn core alone (commit 6c3a033), the -90 degree frequency at ff
went from -1.90 to -1.95 %; capacitance added at node X in a copy of the ac
bench's ff deck from the CI run on commit 5104f79 moves it by about -0.0027 %
for each fF (Layout, capacitance at the sensitive nodes), where the
macro adds 39 fF. The MIM
plates' top contacts are cut back to one corner, because Magic's extraction
otherwise books 0.88 pF between iin and p (Design failures, false coupling
over the capacitor's top plates). The MIM bottom plates put 187 fF on p,
which lowers the gain margin by about 0.8 dB and raises the square wave's
overshoot to 31.0 / 30.0 / 36.0 % (tran, run M) against the second
revision's 15 % target. The rin mismatch rows draw other values for each
seed after every change of the drawing, because the extraction numbers its
devices anew, those of the bias block that the rin bench holds beside the
core included. In run M 4 of 180 seeds fall outside 10 to 100 Ohm, all at p.
rin_n_mismatch is met on this draw, but the spread at n is that of p, so its
margin rests on the draw (Design failures, input resistance over mismatch,
second revision); rin_p_mismatch stays pending.

The openloop bench also prints the common-mode gain, I(outn) for equal
currents into both inputs. In run M it is -38.0 and -29.5 dB at 159 kHz and
1 MHz at tt, -31.5 and -27.8 dB at ss, and -44.6 and -30.1 dB at ff, so the
plan's -40 dB at 159 kHz is met only at ff.

### Model

The model bench gives each corner's model from its own block runs: the core's
open-loop gain, gain-bandwidth product and the second pole that its phase at
that frequency implies, the input resistances at p and n, the output
admittance of outc, the kit's R and C with their parasitic capacitance at
node X, and the DAC's current at every code. It then simulates the section into
a second section and compares the two -90 degree frequencies. The planted
compensation fault (Cc three times too large) moves the model's figures. With
the fault's patch applied to a clone of commit a006f68, whose macro then
stands 26.4 um wider around the larger capacitors (`signoff sim
signoff/eucaph.toml model` at each corner on the macro's extraction; the
layout script of commit cfac3db, which carries iout past the taller capacitor
column), against run M:

| figure | tt / ss / ff | with the fault |
|---|---|---|
| gain-bandwidth product, MHz | 16.45 / 18.03 / 15.36 | 6.30 / 6.86 / 5.97 |
| model f-90 error against 1/(2 pi R C), % | -1.41 / -1.04 / -1.83 | -2.87 / -2.16 / -3.75 |
| transistors' f-90 error, % | -1.49 / -1.13 / -1.95 | -3.07 / -2.41 / -3.96 |
| agreement, % | 0.082 / 0.091 / 0.125 | 0.205 / 0.248 / 0.225 |

The fault's sign-off entry fails allpass_f90, which the transistors miss at
every corner with it.

In run M (the macro's extraction), the model takes node X's capacitance
beside C as 47.5 / 49.1 / 45.8 fF, the R end's and the C top plate's share
from the kit plus every capacitor that the extraction puts on iin. The model
bench's .noise run of the section (Sparse 1.3 solver, as KLU gives no noise)
gives an output noise at iout of 22.33 / 22.33 / 22.39 pA/sqrt(Hz) at
159.15 kHz and 21.78 / 21.63 / 22.00 nA rms from 1 kHz to 1 MHz, against
16.95 / 17.58 / 16.53 pA/sqrt(Hz) before the second revision (run on commit
b38e24d), because the input cells gained the fold, the follower's feed and a
larger static sink; the 50 kOhm resistor's share is 0.81 / 0.75 / 0.82
pA/sqrt(Hz), within 0.7 % of its 4kT/R current noise through 2 sC/(G + sC).

The crossings of the ranges (supply and temperature corners crossed, slow
transistors hot at both supplies, and the passive corners swapped) were run
on commit 23620fb, on the same extractions as the sign-off run, and are in
doc/crossings.rst. Three cases miss and are listed, all on pfet output
cascodes: the output window at ff 85 C, 1.89 V with high R and C (-32.1 mV),
and at ss 85 C, 1.71 V the headroom (-13.4 mV) and the output window
(-49.3 mV), which are the outp half's, whose drain op rises on its
termination.

### Raw offset

The trim bench, which runs the production trim procedure with ngspice as the
tester, gives a raw offset at iout of -1435 to 1251 nA over the 30 seeds
(sample sigma 697 nA) on the macro's extraction in run M, against 0.65 uA in
the second revision's plan, and trims every seed to 35.0 nA or less with the
70 nA LSB. The seeds draw other values than on the drawn core alone (-2098 to
1544 nA, sigma 886 nA, on commit 6c3a033), because the extraction numbers its
devices anew. The offset budget bench (`make offset-budget`,
schematic of commit 4f43f62 at tt, kit mismatch; the later commits change
only Cc and the DAC's reference, which do not enter at code 0) steps every
device by its one-sigma threshold mismatch and gives these terms,
root-sum-square within each block:

| block | sigma at iout, nA | before the second revision |
|---|---|---|
| input p cell (source units, follower feed, shunt, fold, static sink) | 364 | 286 |
| input n cell | 364 | 287 |
| conveying mirrors | 321 | 362 |
| outn half | 324 | 321 |
| outc copy | 323 | 319 |
| CMFB | 67 | 72 |
| bias, output reference, outp half, DAC at code 0 | under 1 | under 1 |
| total, root-sum-square | 763 | 711 |

The cells' terms grew with the fold, whose diode and units carry their error
into the 55 uA static sink (Design failures, input resistance over the supply
range). The outn and outc halves copy their current in weak inversion, so
0.15 uA each would need many times their gate area and would pull the output
poles into the loop's crossover.

### Open items

signoff/pending lists every unmet row with its figure and reason.

## Commands

The section's transient at typical, printing its figures:

    make tran

The drawn cells (build/layout/eucaph_core.gds, eucaph_bias.gds,
eucaph_trimdac.gds, and the macro eucaph.gds with its abstract eucaph.lef),
each printing its size, and the pictures of the core and the macro:

    make layout
    make layout-png

The model bench at one corner, which prints the model's figures beside the
transistors' -90 degree frequency:

    signoff sim signoff/eucaph.toml model --corner tt_1v80_27C --samples 0

The trim code of one part from a tester's log (header `code,iout_a`, amperes;
doc/datasheet.md gives the procedure and its exit codes):

    python3 production/eucaph_trim.py part.csv

The datasheet's plots, from their own runs (40 minutes with four jobs on 8
cores beside other runs; the script needs matplotlib):

    make datasheet JOBS=2

The tests (the drawing, the whole sign-off run on its extraction and the
project's pytest suite), as CI runs them through `.ci/run`:

    make test

They need `signoff`, the sign-off command installed on the design machines,
with ngspice, Magic, netgen and KLayout and the sky130A kit under $PDK_ROOT;
the tests also need python3 with numpy and pytest. `signoff run` ends with
one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which `make
test` prints first. `make test` runs the drawn blocks' own configurations
(signoff/eucaph_core.toml, eucaph_bias.toml, eucaph_trimdac.toml and
eucaph_macro.toml: DRC, LVS, the abstract, each one's row and the planted
layout faults) before signoff/eucaph.toml.

On a fresh clone of commit d2d30fb with an empty HOME, `.ci/run` ran for
71 min on 8 cores, with nothing else running, against the 30 minutes that the
specification aims at, and exited 0. The four drawn blocks' configurations
ended SIGNOFF PASS; the section's run (run M) ended SIGNOFF OPEN, failing
exactly the pending rows gbw, rin_p_mismatch and gain_margin, with both
planted faults caught; the pytest suite passed 355 tests. In that run the
least and the greatest figure of every row, in the section's run and in the
four blocks' configurations, equal the smallest and the largest cell of that
row in the tables above, to their printed digits. The section's spec check
is the long part (64 of the 71 minutes): on the flat extraction of two
macros, one under test and one as load, the window bench runs last and took
22 to 26 minutes at each corner, near the 30 minutes that signoff allows one
run. The same bench at ss on commit ccb0a3f, before the vcp diode changed,
took 27 minutes beside the same bench on commit d2d30fb, which took 26
(`signoff sim` of the window bench, one ngspice thread each).
