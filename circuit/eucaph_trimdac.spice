.subckt eucaph_trimdac outn outp iref trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* code drivers
xmn5a trim5_inv trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
xmp5a trim5_inv trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5b trim5_buf trim5_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5b trim5_buf trim5_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4a trim4_inv trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4a trim4_inv trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4b trim4_buf trim4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4b trim4_buf trim4_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3a trim3_inv trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3a trim3_inv trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3b trim3_buf trim3_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3b trim3_buf trim3_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2a trim2_inv trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2a trim2_inv trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2b trim2_buf trim2_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2b trim2_buf trim2_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1a trim1_inv trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1a trim1_inv trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1b trim1_buf trim1_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1b trim1_buf trim1_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn0a trim0_inv trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp0a trim0_inv trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn0b trim0_buf trim0_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp0b trim0_buf trim0_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* begin of lines written by gen_trimdac.py
* reference diode
xmref01 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same unit as the sources, so the mirror ratio is 1 per unit
xmref02 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref03 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref04 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref05 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref06 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref07 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref08 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref09 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref10 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref11 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref12 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref13 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref14 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref15 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref16 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref17 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref18 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref19 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref20 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref21 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref22 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref23 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref24 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref25 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref26 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref27 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref28 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref29 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref30 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref31 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmref32 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* unit sources
xmu4_01 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 24 um2 for 1.3 % sigma at 70 na, l=20 holds it within 0.3 % from 0.85 to 1.2 v
xmu4_02 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_03 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_04 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_05 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_06 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_07 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_08 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_09 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_10 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_11 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_12 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_13 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_14 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_15 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu4_16 bit4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_01 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_02 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_03 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_04 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_05 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_06 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_07 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu3_08 bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu2_01 bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu2_02 bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu2_03 bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu2_04 bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu1_01 bit1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu1_02 bit1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmu0_01 bit0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
* end of lines written by gen_trimdac.py

* bit switches
xms4 sum trim4_inv bit4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt to stay on with 0.85 v on the source
xmd4 dump trim4_buf bit4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms3 sum trim3_inv bit3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd3 dump trim3_buf bit3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms2 sum trim2_inv bit2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd2 dump trim2_buf bit2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms1 sum trim1_inv bit1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd1 dump trim1_buf bit1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms0 sum trim0_inv bit0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd0 dump trim0_buf bit0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sign switch
xmsn outn trim5_buf sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp outp trim5_inv sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dump load
xmdump vss vss dump dump sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, 0.85 to 1.05 v at tt for 55 na to 1.7 ua

.ends eucaph_trimdac
