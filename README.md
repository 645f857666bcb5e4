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

RESULTS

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
