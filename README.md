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

| pin | kind | function |
|---|---|---|
| iin | current in | section input (node X) |
| iout | current out | section output, into the next section's iin |
| ibias | current in | 10 uA bias current, sourced into the pin from vdd |
| trim5 | logic in | sign: 0 adds current at n (iout rises), 1 at p (iout falls) |
| trim4 to trim0 | logic in | magnitude, 16, 8, 4, 2, 1 LSB of 55 nA |
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |

The circuit is hand-written SPICE, one block a file in circuit/; the trim DAC's
repeated unit lines are written by circuit/gen_trimdac.py (`make trimdac`).
The benches in benches/ are plain ngspice decks with their post scripts, and
command benches for the trim search, the offset budget and the model. The
section's small-signal model is model/eucaph_model.py, and the production trim
procedure is production/eucaph_trim.py. The datasheet is doc/datasheet.md.

## Results

The core is drawn (doc/layout.rst), and every row below is signed off on its
C-only extraction, with the bias block, the trim DAC and the all-pass R and C
as schematics.

![The drawn core, 247.2 um by 204.1 um](doc/layout.png)

Each cell gives tt / ss / ff (tt 1.8 V 27 C, ss 1.71 V -40 C with high R and
C, ff 1.89 V 85 C with low R and C). The extracted and model columns come from
the sign-off run that `.ci/run` made on a fresh clone of commit b38e24d
(37 min 55 s on 8 cores beside the datasheet's runs, SIGNOFF OPEN); rows with samples ran 30 fixed seeds
at each of their corners, and their cells give the least and greatest seed.
The model column is printed by the model bench in that run (model/eucaph_model.py
fed by its own block runs at each corner). The schematic column comes from
`signoff sim signoff/eucaph.toml ... --schematic --samples 0`: the rin and
openloop rows on commit b38e24d, whose benches give each core its own bias,
and the others on the circuits of commit 6da16d7 (run before mult was written
beside m, which moves only the mismatch), whose schematics give the drawn
fingers but no wiring. The schematic column holds no mismatch rows.

| row | limit | schematic | extracted | model | state |
|---|---|---|---|---|---|
| function_tt (tran, % of pk-pk) | <= 3 | 0.929 / - / - | 1.26 / - / - | - | met |
| function (tran, % of pk-pk) | <= 3 | 0.929 / 1.34 / 0.972 | 1.26 / 0.996 / 1.87 | - | met |
| gain (openloop, dB) | >= 75 | 78.8 / 75.3 / 77.6 | 78.8 / 75.3 / 77.6 | - | met |
| gbw (openloop, MHz) | >= 30 | 18.8 / 20.5 / 17.7 | 16.3 / 17.9 / 15.2 | - | pending |
| rin_p (rin, Ohm at 10 kHz) | 10 to 100 | 25.9 / 66.8 / 64.5 | 22.4 / 64.2 / 60.6 | - | met |
| rin_n (rin, Ohm at 10 kHz) | 10 to 100 | 29.8 / 72.0 / 82.5 | 40.2 / 79.3 / 94.2 | - | met |
| rin_p_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | 24.9 / 66.5 / 64.0 | 22.0 / 63.8 / 60.1 | - | met |
| rin_n_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | 27.9 / 69.4 / 73.5 | 27.5 / 69.0 / 73.0 | - | met |
| rin_p_mismatch (30 seeds, Ohm) | 10 to 100 | - / - / - | -4.07 to 55.3 / 26.5 to 115.3 / 23.3 to 91.6 | - | pending |
| rin_n_mismatch (30 seeds, Ohm) | 10 to 100 | - / - / - | 19.6 to 73.9 / 47.5 to 121.6 / 71.3 to 135.1 | - | pending |
| phase_margin (loop, deg) | >= 55 | 72.7 / 78.4 / 67.4 | 62.2 / 67.8 / 57.2 | - | met |
| cmfb_phase_margin (cmfb, deg) | >= 45 | 90.3 / 91.1 / 90.2 | 88.3 / 89.3 / 87.9 | - | met |
| startup (startup, us) | <= 20 | 2.79 / 4.47 / 1.09 | 2.89 / 4.57 / 1.17 | - | met |
| power (startup, mW) | <= 1.3 | 0.909 / - / - | 0.909 / - / - | - | met |
| offset_untrimmed (trim, 30 seeds, nA) | printed | - / - / - | -1653 to 1384 / - / - | - | printed |
| offset_trimmed (trim, 30 seeds, nA) | <= 40 | - / - / - | 2.84 to 28.3 / - / - | bound 27.9 / 27.4 / 28.2 | met |
| trim_range (trim, 30 seeds, nA) | >= 1200 | - / - / - | 1642 to 1786 / - / - | 1727 / 1695 / 1750 | met |
| dac_monotonic (dac, smallest step, nA) | > 0 | 55.5 / 54.5 / 56.3 | 55.5 / 54.5 / 56.3 | - | met |
| dac_monotonic_mismatch (30 seeds, nA) | > 0 | - / - / - | 48.6 to 56.6 / - / - | - | met |
| allpass_f90 (ac, %) | -2 to 2 | -1.28 / -0.974 / -1.65 | -1.51 / -1.15 / -1.97 | -1.50 / -1.13 / -1.99 | met |
| allpass_flatness (ac, dB) | <= 0.3 | 0.147 / 0.138 / 0.158 | 0.157 / 0.148 / 0.170 | 0.157 / 0.145 / 0.169 | met |
| model_agreement (model, %) | <= 1 | - / - / - | - / - / - | 0.010 / 0.018 / 0.024 | met |
| rout (stretch, Mohm) | >= 10 | 17.5 / 17.4 / 15.9 | 17.5 / 17.4 / 15.9 | - | met |
| offset_drift (stretch, trim, 30 seeds, nA) | <= 40 | - / - / - | 10.2 to 303.1 / - / - | - | missed |
| headroom (project, smallest Vds - Vdsat, mV) | >= 0 | 79.1 / 43.1 / 54.5 | 79.1 / 45.0 / 54.5 | - | met |
| gain_margin (project, loop, dB) | >= 10 | 6.02 / 5.46 / 6.83 | 6.78 / 6.44 / 6.96 | - | pending |
| window_error (project, DC iin +-5 uA, % of 10 uA) | <= 3 | 0.137 / 0.164 / 0.148 | 0.137 / 0.164 / 0.148 | - | met |
| window_saturation (project, every core device, mV) | >= 0 | 77.5 / 27.4 / 52.7 | 77.5 / 29.5 / 52.8 | - | met |

The model's trimmed offset is its bound, half of the largest step of the DAC's
block run, and its trim range is 31 of that run's LSB. The schematic columns of
gbw, phase_margin and gain_margin show what the extraction costs: the wiring
adds about 160 fF to each sensing line and 100 fF to the output stage's pmos
gate line (Design failures, phase margin of the drawn core at ff). The openloop
bench also prints the common-mode gain, I(outn) for equal currents into both
inputs. On the extraction it is -40.8 and -27.3 dB at 159 kHz and 1 MHz at tt,
-36.8 and -27.5 dB at ss, and -39.3 and -26.8 dB at ff.

### Model

The model bench gives each corner's model from its own block runs: the core's
open-loop gain, gain-bandwidth product and the second pole that its phase at
that frequency implies, the input resistances at p and n, the output
admittance of outc, the kit's R and C with their parasitic capacitance at
node X, and the DAC's current at every code. It then simulates the section into
a second section and compares the two -90 degree frequencies. The planted
compensation fault (Cc three times too large) moves the model's figures. With
the fault's patch applied to a clone of commit b38e24d (`signoff sim
signoff/eucaph.toml model` at each corner):

| figure | tt / ss / ff | with the fault |
|---|---|---|
| gain-bandwidth product, MHz | 16.28 / 17.87 / 15.20 | 6.53 / 7.20 / 6.15 |
| model f-90 error against 1/(2 pi R C), % | -1.50 / -1.13 / -1.99 | -2.85 / -2.15 / -3.75 |
| transistors' f-90 error, % | -1.51 / -1.15 / -1.97 | -3.01 / -2.33 / -3.88 |
| agreement, % | 0.010 / 0.018 / 0.024 | 0.156 / 0.181 / 0.131 |

The fault's sign-off entry fails allpass_f90, which the transistors miss at
every corner with it.

In the sign-off run on commit b38e24d (extracted core), the model bench's
.noise run of the section (Sparse 1.3 solver, as KLU gives no noise) gives an
output noise at iout of 16.95 / 17.58 / 16.53 pA/sqrt(Hz) at 159.15 kHz and 16.43 / 16.90 /
16.17 nA rms from 1 kHz to 1 MHz; the 50 kOhm resistor's share is 0.81 / 0.75
/ 0.82 pA/sqrt(Hz), within 0.7 % of its 4kT/R current noise through
2 sC/(G + sC).

The crossings of the ranges (supply and temperature corners crossed, and the
passive corners swapped) were run on the schematic of commit 9d2646f and are
in doc/crossings.rst; two of them miss and are listed.

### Raw offset

The trim bench, which runs the production trim procedure with ngspice as the
tester, gives a raw offset at iout of -1653 to 1384 nA over the 30 seeds
(sigma 686 nA) on the extraction in the sign-off run on commit b38e24d, against
0.45 uA in the plan's budget, and trims every seed to 28.3 nA or less. The offset budget bench (`make
offset-budget`, schematic of commit 6da16d7 at tt, kit mismatch) steps every
device by its one-sigma threshold mismatch and gives these terms,
root-sum-square within each block:

| block | sigma at iout, nA | plan |
|---|---|---|
| input p cell (sensing diode, sources, static sink) | 286 | 350 for the input cells with their mirrors |
| input n cell | 287 | |
| conveying mirrors | 362 | |
| outn half | 321 | 150 for the on copy |
| outc copy | 319 | |
| CMFB | 72 | 200 for all others |
| bias, output reference, outp half, DAC at code 0 | under 1 | 50 for the DAC |
| total, root-sum-square | 711 | 450 |

The outn and outc halves copy their current in weak inversion, so 0.15 uA
would need many times their gate area and would pull the output poles into the
loop's crossover (Design failures, raw offset twice its budget).

### Open items

signoff/pending lists every unmet row with its figure and reason.

## Commands

The section's transient at typical, printing its figures:

    make tran

The drawn core (build/layout/eucaph_core.gds) and its picture:

    make layout
    make layout-png

The model bench at one corner, which prints the model's figures beside the
transistors' -90 degree frequency:

    signoff sim signoff/eucaph.toml model --corner tt_1v80_27C --samples 0

The trim code of one part from a tester's log (header `code,iout_a`, amperes;
doc/datasheet.md gives the procedure and its exit codes):

    python3 production/eucaph_trim.py part.csv

The datasheet's plots, from their own runs (about 15 minutes on 2 cores; the
script needs matplotlib):

    make datasheet JOBS=2

The tests (the drawing, the whole sign-off run on its extraction and the
project's pytest suite), as CI runs them through `.ci/run`:

    make test

They need `signoff`, the sign-off command installed on the design machines,
with ngspice, Magic, netgen and KLayout and the sky130A kit under $PDK_ROOT;
the tests also need python3 with numpy and pytest. `signoff run` ends with
one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which `make
test` prints first. `make test` runs signoff/eucaph_core.toml (DRC, LVS, the
core's gain and the planted wrong connection) before signoff/eucaph.toml.
