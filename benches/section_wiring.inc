* the drawn section's wiring, lumped, for the benches that open a loop inside
* the section (loop, cmfb, poles) and so hold the blocks' own extractions: what
* the macro's c-only extraction holds at p, n, iin and op beyond the core's,
* the dac's and the bias block's own (doc/layout.rst); on p it is mostly the
* mim bottom plates over the substrate
cwp p 0 212f
cwpn p n 18.7f
cwn n 0 13f
cwiin iin 0 25.5f
cwiinp iin p 13.7f
cwop op 0 48.8f
cwnop n op 4.7f
