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
The benches in benches/ are plain ngspice decks with their post scripts.

## Results

The table below is the first cut's. The loop-path revision (commit 03def27)
changed the input cells' level shift and the output stage; its figures, from
`signoff sim` runs of the schematic at the three corners, are in
doc/loop_path.rst (stage lags and margins), doc/failures.rst (gain 76.8 to
79.6 dB, gain-bandwidth 16.7 to 18.4 MHz, gain margin 8.1 to 8.7 dB, input
resistance over 30 seeds at every corner, raw offset sigma 693 nA with every
seed trimmed to 26 nA) and doc/crossings.rst (the crossings of the ranges). No
whole sign-off run of the revision has been recorded yet.

All figures below are from the schematic: the core is not drawn yet. They come from
one `signoff run signoff/eucaph.toml` of the circuit at commit 0eccb10 (4 min
21 s on 8 cores, 31 CPU minutes), at tt 1.8 V 27 C, ss 1.71 V -40 C with high R
and C, and ff 1.89 V 85 C with low R and C. Rows with samples ran 30 fixed
seeds at tt.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| function_tt, function (tran, % of pk-pk) | <= 3 | 1.03 | 0.99 | 1.23 | met |
| gain (openloop, dB) | >= 75 | 77.9 | 73.7 | 77.3 | pending at ss |
| gbw (openloop, MHz) | >= 30 | 16.1 | 16.9 | 15.7 | pending |
| rin_p, rin_n (rin, Ohm at 10 kHz) | 10 to 100 | 49.9 | 31.9 | 82.8 | met |
| rin_p_positive, rin_n_positive (smallest, 1 Hz to 1 GHz, Ohm) | >= 0 | 49.5 | 31.7 | 82.3 | met |
| rin_p_mismatch, rin_n_mismatch (30 seeds, Ohm) | 10 to 100 | 17.3 to 73.9 | | | met |
| phase_margin (loop, deg) | >= 55 | 62.9 | 67.9 | 58.0 | met |
| cmfb_phase_margin (cmfb, deg) | >= 45 | 90.7 | 91.0 | 90.6 | met |
| startup (startup, us) | <= 20 | 0.47 | 1.49 | 0.03 | met |
| power (startup, mW) | <= 1.3 | 0.72 | | | met |
| offset_untrimmed (trim, 30 seeds, nA) | printed | -2681 to 1201, sigma 870 | | | printed |
| offset_trimmed (trim, 30 seeds, nA) | <= 40 | 0.8 to 1007, 2 seeds over | | | pending |
| trim_range (trim, 30 seeds, nA) | >= 1200 | 1652 to 1767 | | | met |
| dac_monotonic (dac, smallest step, nA) | > 0 | 55.5 | 54.5 | 56.3 | met |
| dac_monotonic_mismatch (30 seeds, nA) | > 0 | 47.0 to 56.0 | | | met |
| allpass_f90 (ac, %) | -2 to 2 | -1.55 | -1.21 | -1.95 | met |
| allpass_flatness (ac, dB) | <= 0.3 | 0.18 | 0.16 | 0.19 | met |
| model_agreement | <= 1 % | | | | pending: no model |
| rout (stretch, rout, Mohm) | >= 10 | 22.7 | 23.1 | 18.9 | met |
| offset_drift (stretch, trim, 30 seeds, nA) | <= 40 | 15.8 to 449, 25 seeds over | | | missed |
| headroom (project, smallest Vds - Vdsat, mV) | >= 0 | 88.7 | 45.6 | 63.6 | met |
| window_error (project, DC iin +-5 uA, % of 10 uA) | <= 3 | 0.15 | 0.14 | 0.18 | met |
| window_saturation (project, output stage, mV) | >= 0 | 84.2 | 107.4 | 58.7 | met |

The openloop bench also prints the common-mode gain, I(outn) for equal
currents into both inputs. In the same run (schematic) it is -37.6 dB at
159 kHz and -26.5 dB at 1 MHz at tt, -32.8 and -26.5 dB at ss, and -39.6 and
-26.2 dB at ff.

### Raw offset

The raw offset sigma at iout over the 30 seeds is 870 nA, against 0.45 uA in
the plan's budget. The offset budget bench (`make offset-budget`, same commit,
tt) steps every device by its one-sigma threshold mismatch and gives these
terms, root-sum-square within each block (kit mismatch):

| block | sigma at iout, nA | plan |
|---|---|---|
| input p cell (sensing diode, sources, static sink) | 267 | 350 for the input cells with their mirrors |
| input n cell | 268 | |
| conveying mirrors | 340 | |
| outn half | 379 | 150 for the on copy |
| outc copy | 378 | |
| CMFB | 69 | 200 for all others |
| bias, output reference, outp half, DAC at code 0 | under 1 | 50 for the DAC |
| total, linear | 742 | 450 |

The outn and outc halves copy 14 uA in weak inversion through nfet_01v8_lvt
30/1 and pfet_01v8 60/0.7 devices, so 0.15 uA would need about twelve times
their gate area. The gap between 742 nA and the 870 nA of the seeds is the
particular draws and their non-linear part (Design failures, raw offset).

That run's own verdict was SIGNOFF FAIL, because the pending rows were
written after it. `.ci/run` on a fresh clone of the commit that added them,
with an empty HOME, ended SIGNOFF OPEN and passed the pytest suite.

### Open items

signoff/pending lists every unmet row with its figure and reason, and what is
not built yet: the drawn core, the Python model, the production trim
procedure, the datasheet and the planted faults.

## Commands

The section's transient at typical, printing its figures:

    make tran

The tests (the whole sign-off run and the project's pytest suite), as CI runs
them through `.ci/run`:

    make test

Both need `signoff`, the sign-off command installed on the design machines,
with ngspice and the sky130A kit under $PDK_ROOT; the tests also need python3
with numpy and pytest. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which `make test` prints first.
