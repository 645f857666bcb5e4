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
| trim4 to trim0 | logic in | magnitude, 16, 8, 4, 2, 1 LSB of 70 nA |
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

![The drawn core, 582.8 um by 242.5 um](doc/layout.png)

Each cell gives tt / ss / ff (tt 1.8 V 27 C, ss 1.71 V -40 C with high R and
C, ff 1.89 V 85 C with low R and C). The extracted and model columns come from
`signoff run signoff/eucaph.toml` on the circuits and drawing of commit
6c3a033 (the second revision; 40 min 31 s on 8 cores). The input-resistance
rows run at 1.71, 1.8 and 1.89 V at each corner, and their cells give the
least and greatest of the three; rows with samples ran 30 fixed seeds at each
of their corners, and their cells give the least and greatest seed. The model
column is printed by the model bench in that run. Schematic figures of the
second revision are in Design failures (doc/failures.rst).

| row | limit | extracted | model | state |
|---|---|---|---|---|
| function_tt (tran, % of pk-pk) | <= 3 | 1.00 / - / - | - | met |
| function (tran, % of pk-pk) | <= 3 | 1.00 / 1.02 / 1.05 | - | met |
| gain (openloop, dB) | >= 75 | 77.5 / 75.2 / 76.1 | - | met |
| gbw (openloop, MHz) | >= 30 | 16.5 / 17.9 / 15.5 | - | pending |
| rin_p (rin, Ohm at 10 kHz, 1.71 to 1.89 V) | 10 to 100 | 52.2 to 55.2 / 42.1 to 45.2 / 72.3 to 75.9 | - | met |
| rin_n (rin, Ohm at 10 kHz, 1.71 to 1.89 V) | 10 to 100 | 64.1 to 67.6 / 45.9 to 52.2 / 71.6 to 77.1 | - | met |
| rin_p_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | 49.6 to 49.9 / 32.4 to 38.5 / 66.6 to 67.7 | - | met |
| rin_n_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | 53.3 to 53.7 / 38.7 to 43.6 / 66.6 to 67.7 | - | met |
| rin_p_mismatch (30 seeds, Ohm) | 10 to 100 | 30.9 to 83.1 / 18.1 to 74.8 / 52.3 to 129.1 | - | pending |
| rin_n_mismatch (30 seeds, Ohm) | 10 to 100 | 11.9 to 96.0 / -181.6 to 85.7 / 27.0 to 97.3 | - | pending |
| phase_margin (loop, deg) | >= 55 | 64.3 / 68.5 / 60.5 | - | met |
| cmfb_phase_margin (cmfb, deg) | >= 45 | 89.2 / 90.1 / 89.1 | - | met |
| startup (startup, us) | <= 20 | 0.13 / 1.17 / 0 | - | met |
| power (startup, mW) | <= 1.3 | 1.28 / - / - | - | met |
| offset_untrimmed (trim, 30 seeds, nA) | printed | -2098 to 1544 / - / - | - | printed |
| offset_trimmed (trim, 30 seeds, nA) | <= 40 | 0.70 to 33.5 / - / - | - | met |
| trim_range (trim, 30 seeds, nA) | >= 1200 | 2053 to 2268 / - / - | - | met |
| dac_monotonic (dac, smallest step, nA) | > 0 | 70.5 / 69.1 / 71.5 | - | met |
| dac_monotonic_mismatch (30 seeds, nA) | > 0 | 62.6 to 70.1 / - / - | - | met |
| allpass_f90 (ac, %) | -2 to 2 | -1.46 / -1.13 / -1.90 | -1.42 / -1.07 / -1.82 | met |
| allpass_flatness (ac, dB) | <= 0.3 | 0.163 / 0.164 / 0.173 | - | met |
| model_agreement (model, %) | <= 1 | - / - / - | 0.042 / 0.061 / 0.079 | met |
| rout (stretch, Mohm) | >= 10 | 21.3 / 20.7 / 18.7 | - | met |
| offset_drift (stretch, trim, 30 seeds, nA) | <= 40 | 5.83 to 300.0 / - / - | - | missed |
| headroom (project, smallest Vds - Vdsat, mV) | >= 0 | 74.4 / 43.4 / 51.0 | - | met |
| gain_margin (project, loop, dB) | >= 10 | 6.81 / 6.22 / 7.04 | - | pending |
| window_error (project, DC iin +-5 uA, % of 10 uA) | <= 3 | 0.133 / 0.159 / 0.152 | - | met |
| window_saturation (project, every core device, mV) | >= 0 | 73.0 / 28.9 / 49.5 | - | met |

The dac bench now holds the DAC with its own bias and both outputs at the
input level, and the trim bench drives the DAC through the core. The LSB is
70 nA, so that the range covers the raw offset of every seed (the largest,
seed 25, reads -2098 nA). The sign-off tool's notes and values file label
these rows "schematic"; the core's netlist in that run is its extraction
(build/signoff/eucaph/netlists/eucaph_core.spice, with its wiring
capacitors), and the same notes name only the bias block and the DAC as
simulated with no layout extracted.

The tran bench prints the square wave's overshoot, 24.1 / 25.3 / 31.1 % in
the same run, against the second revision's 15 % target, which is not met;
the ff corner at 1.71 V is in doc/crossings.rst.

The openloop bench also prints the common-mode gain, I(outn) for equal
currents into both inputs. On the extraction it is -37.7 and -29.7 dB at
159 kHz and 1 MHz at tt, -30.8 and -27.7 dB at ss, and -44.8 and -30.2 dB at
ff; the plan's -40 dB at 159 kHz is met only at ff.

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

In the sign-off run on commit 6c3a033 (extracted core), the model bench's
.noise run of the section (Sparse 1.3 solver, as KLU gives no noise) gives an
output noise at iout of 22.56 / 22.56 / 22.62 pA/sqrt(Hz) at 159.15 kHz and
21.99 / 21.85 / 22.22 nA rms from 1 kHz to 1 MHz, against 16.95 / 17.58 /
16.53 pA/sqrt(Hz) before the second revision (run on commit b38e24d), because
the input cells gained the fold, the follower's feed and a larger static
sink; the 50 kOhm resistor's share is 0.81 / 0.75 / 0.82 pA/sqrt(Hz), within
0.7 % of its 4kT/R current noise through 2 sC/(G + sC).

The crossings of the ranges (supply and temperature corners crossed, and the
passive corners swapped) were run on the drawn core of commit 6c3a033 and are
in doc/crossings.rst; the output window at ff 85 C, 1.89 V with high R and C
misses (-28.4 mV) and is listed.

### Raw offset

The trim bench, which runs the production trim procedure with ngspice as the
tester, gives a raw offset at iout of -2098 to 1544 nA over the 30 seeds
(sample sigma 886 nA) on the extraction in the sign-off run on commit 6c3a033,
against 0.65 uA in the second revision's plan, and trims every seed to 33.5 nA
or less with the 70 nA LSB. The offset budget bench (`make offset-budget`,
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

On a fresh clone of commit ea76fc1 with an empty HOME, `.ci/run` exited 0 in
38 min 36 s on 8 cores (229 CPU minutes), with SIGNOFF PASS for the core and
SIGNOFF OPEN for the section (the failing rows are exactly those on the
pending list), against the 20 minutes aimed at. The dac bench now takes
seconds; the trim bench's 30 seeds on the extraction take about 87 CPU
minutes (1743 s on 3 cores in doc/plots.py's own run), and the
input-resistance rows run at three supplies.
