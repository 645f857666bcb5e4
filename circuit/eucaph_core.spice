* eucaph_core: input stage, output stage and common-mode loop

.subckt eucaph_core inp inn outp outn outc vbp vbn vcn vcp vdd vss cmd cmg
xinput inp inn gp gn vbp vbn vcn vcp vdd vss eucaph_input
xoutput gp gn sp sn outp outn outc vcmref vbp vbn vcn vcp vdd vss eucaph_output
xcmfb gp gn sp sn vcmref cmd cmg vbp vbn vcn vcp vdd vss eucaph_cmfb
.ends eucaph_core
