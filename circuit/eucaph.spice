* eucaph: first-order current-mode all-pass section around eucaph_core

.subckt eucaph iin iout ibias trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
xbias ibias vbp vcn vcp iref vdd vss eucaph_bias
xcore p n op p iout vbp ibias vcn vcp vdd vss cm cm eucaph_core
* outn returns to p, which is unity current feedback; outc is the section output
* the common-mode loop is closed here, by cm
xdac n p iref trim5 trim4 trim3 trim2 trim1 trim0 vdd vss eucaph_trimdac

* all-pass network
xr iin n vss sky130_fd_pr__res_high_po w=1 l=152.7
* 50 kOhm, r = 1 / (2 pi 159.15 kHz c)
xc1 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc2 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc3 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc4 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc5 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc6 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc7 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc8 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc9 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
* 20 pF in nine units, because the kit's rules end a mim plate at 40 um;
* 9 (2 fF/um2 33.14^2 + 0.19 fF/um 4 33.14) = 20.00 pF, bottom plates on the
* low-impedance input

* op termination
xmt op vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xmd op op vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA into a diode keeps op within the output window for any op current;
* xmt drawn as eight 5 um fingers
.ends eucaph
