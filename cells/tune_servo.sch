v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm_u servo. R_ref carries I_D/10 and puts V_R near 80 mV across a replica of four k = 1 cells;
the error amplifier moves vtune until the replica's current equals I_N/2.5, so Gm_u = (I_N/I_D)/R_ref.
The vcn and vcc stacks copy the cell's input and steering devices, so the cell's inner nodes keep
their headroom as the thresholds move.} 0 -240 0 0 0.3 0.3 {}
T {DAC inputs} 60 -60 0 0 0.3 0.3 {}
T {V_R: I_D/10 in at rinp, out at rinn, through the two
R_ref halves; long mirrors, because their mismatch
moves Gm_u like a trim error} 540 -120 0 0 0.3 0.3 {}
T {R_ref midpoint follows the replica's filtered outputs, so the replica's inputs sit
at its outputs' common mode, as a ladder cell's do. With the midpoint on vcm, the
levels' tracking of rop and ron fed the replica's common mode back on itself with
the wrong sign, so its cmfb loop held only while that cmfb kept its gain} 900 -160 0 0 0.3 0.3 {}
T {replica: four k = 1 cells, their own cmfb, and R_L to turn
the current error into a voltage} 1480 -120 0 0 0.3 0.3 {}
T {I_N/2.5 taken from rop and given to ron, so it
only moves the difference; the source at W/L 4 keeps
its room at fast, 1.62 V, 125 C and code 31} 2480 -140 0 0 0.3 0.3 {}
T {error amplifier, vtune rises with rop - ron; 1 uA tail keeps
its gm low, and 32 um2 pairs keep its offset under 1 mV} 3600 -120 0 0 0.3 0.3 {}
T {vcn: a steering copy on an input copy whose gates read rop
and ron. The replica's output common mode falls with beta as
the ladder nodes' does, so the levels follow the nodes over
the codes} 60 670 0 0 0.3 0.3 {}
T {cascode levels: 5 uA sources from a
local PMOS diode, W/L 16 so the sources
keep their room at 1.62 V and 125 C} 640 860 0 0 0.3 0.3 {}
T {vcc: an input copy in two halves at three
quarters of vcn's density, and a dense cascode
copy on top} 900 670 0 0 0.3 0.3 {}
T {replica outputs, filtered: the level stacks follow them only
well below the replica's cmfb loop, because vcn also steers
the replica and its cmfb. One filter a side, because a
divider between rop and ron stops the op converging at slow} 1480 670 0 0 0.3 0.3 {}
T {vcp: a load copy at 5 uA and
the RP drop for the load's
drain-source room} 2000 860 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 470 0 0 {name=p3 lab=vcm}
C {ipin.sym} 0 520 0 0 {name=p4 lab=vbn}
C {ipin.sym} 0 330 0 0 {name=p5 lab=iN}
C {ipin.sym} 0 260 0 0 {name=p6 lab=iD}
C {opin.sym} 4220 240 0 0 {name=p7 lab=vtune}
C {ipin.sym} 4220 320 0 1 {name=p8 lab=vloop}
C {opin.sym} 4220 400 0 0 {name=p9 lab=rfb}
C {ipin.sym} 4220 360 0 1 {name=p10 lab=rlg}
C {opin.sym} 4220 1270 0 0 {name=p11 lab=vcn}
C {opin.sym} 4220 1310 0 0 {name=p12 lab=vcc}
C {opin.sym} 4220 1230 0 0 {name=p13 lab=vcp}
C {sky130_fd_pr/nfet3_01v8.sym} 200 420 0 0 {name=MdN W=52 L=8 nf=5 mult=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {I_N diode, 32 uA at code 16;
fingers match the 2/5 copies,
L=8 for matching} 231 448 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 420 0 0 {name=MdD W=52 L=8 nf=10 mult=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {I_D diode, ten fingers
of the I_D/10 copies} 431 448 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 460 0 0 {name=MsD1 W=5.2 L=8 nf=1 mult=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {I_D/10 sink} 831 488 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 420 0 0 {name=MsD2 W=5.2 L=8 nf=1 mult=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 100 0 0 {name=MpD1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 100 0 0 {name=MpD2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {I_D/10 source} 831 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 220 0 0 {name=Rr1 W=2 L=74.0 model=res_high_po spiceprefix=X mult=1}
T {R_ref half, 12.2 k, as
wide as Rs so both track; the
length centres the corners and
mismatch in the trim range} 870 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 330 0 0 {name=Rr2 W=2 L=74.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1100 330 0 1 {name=MF1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 330 0 1 {name=MF1b W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N 980 300 1080 300 {lab=pf1}
N 980 360 1080 360 {lab=sf}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1300 330 0 0 {name=MF2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 470 0 0 {name=MFT W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 100 0 1 {name=MFP1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 100 0 0 {name=MFP2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 480 0 0 {name=MsN1 W=20.8 L=8 nf=2 mult=1 ad=6.032 as=6.032 pd=42.18 ps=42.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2540 460 0 0 {name=MsN2 W=20.8 L=8 nf=2 mult=1 ad=6.032 as=6.032 pd=42.18 ps=42.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2540 100 0 0 {name=MpN1 W=32 L=8 nf=2 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2700 100 0 0 {name=MpN2 W=32 L=8 nf=2 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {gm_cell.sym} 1560 300 0 0 {name=xr1 k=1 rsk=1}
C {gm_cell.sym} 1800 300 0 0 {name=xr2 k=1 rsk=1}
C {gm_cell.sym} 2040 300 0 0 {name=xr3 k=1 rsk=1}
C {gm_cell.sym} 2280 300 0 0 {name=xr4 k=1 rsk=1}
C {cmfb_dda.sym} 3420 300 0 0 {name=xrcm}
C {sky130_fd_pr/res_high_po.sym} 2840 300 2 1 {name=RL W=1 L=76 model=res_high_po spiceprefix=X mult=1}
T {R_L, 25 k: keeps the replica
pole near 12 MHz, well above
the loop crossover} 2830 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3660 380 0 0 {name=ME1 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3900 380 0 1 {name=ME2 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3740 500 0 0 {name=MET W=0.8 L=2 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3660 100 0 0 {name=MEP1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3860 100 0 0 {name=MEP2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 4060 380 0 0 {name=MCt W=20 L=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {gate capacitor, about
3.4 pF: the loop's
dominant pole} 4091 408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1320 0 0 {name=MNb0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 1050 0 0 {name=MPb0 W=32 L=2 nf=4 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1050 0 1 {name=MPcn W=32 L=2 nf=4 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 1050 0 0 {name=MPcc W=32 L=2 nf=4 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1150 0 0 {name=MN3r W=8 L=1.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {steering copy, std Vt at L=1.5 like
the cells' steering pair, W/L 5.3:
its Vgs over the follower's puts
dp 50 mV above the input's vdsat
at every corner, with less
spread than a resistor drop} 531 1178 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 340 1150 0 0 {name=MN1r W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {input copy in two halves, one on
each filtered replica output, at
about a third of the input's
density: its lower Vgs adds to M1's
room as the pair's Vov grows} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 1320 0 0 {name=MNs1 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1150 0 0 {name=MN5r W=0.6 L=0.5 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {cascode copy, short std device at
W/L 1.2: its Vov rises hot as the Vt
falls, so vcc - vcn grows only as
fast as the cells' vdsat} 911 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1080 1150 0 0 {name=MN1r2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 1320 0 0 {name=MNs2 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 140 1150 0 0 {name=MN1rn W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1280 1150 0 0 {name=MN1r2n W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1100 0 0 {name=Rtp W=0.35 L=470 model=res_high_po spiceprefix=X mult=1}
T {about 470 k, with 3.4 pF a
pole near 100 kHz: the longer
steering pairs make vcn's path
into the replica stronger} 1515 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 1100 0 0 {name=Rtn W=0.35 L=470 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 1300 0 0 {name=Ctp W=20 L=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {gate capacitor, about 3.4 pF} 1591 1328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 1300 0 0 {name=Ctn W=20 L=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2100 1050 0 0 {name=MPd W=11.5 L=1.5 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/res_high_po.sym} 2120 1160 0 0 {name=RP W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1320 0 0 {name=MNs3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 470 0 0 {name=CGr1 model=cap_mim_m3_1 W=35.19 L=35.19 MF=1 spiceprefix=X}
T {2.5 pF per side: with the four cmfb
diodes it holds the replica loop
at 60 deg; more would slow the
servo through R_L} 3100 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 260 0 0 {name=CGr2 model=cap_mim_m3_1 W=35.19 L=35.19 MF=1 spiceprefix=X}
N 0 0 3880 0 {lab=VDD}
N 0 600 4080 600 {lab=VSS}
N 0 330 220 330 {lab=iN}
N 220 330 220 390 {lab=iN}
N 180 420 180 330 {lab=iN}
N 220 450 220 600 {lab=VSS}
N 0 260 420 260 {lab=iD}
N 420 260 420 390 {lab=iD}
N 380 420 380 260 {lab=iD}
N 420 450 420 600 {lab=VSS}
N 620 130 620 390 {lab=pd1}
N 580 100 580 170 {lab=pd1}
N 580 170 620 170 {lab=pd1}
N 620 200 740 200 {lab=pd1}
N 740 200 740 100 {lab=pd1}
N 740 100 780 100 {lab=pd1}
N 820 130 820 190 {lab=rinp}
N 820 250 820 300 {lab=rc}
N 820 275 880 275 {lab=rc}
N 820 360 820 430 {lab=rinn}
N 620 70 620 0 {lab=VDD}
N 820 70 820 0 {lab=VDD}
N 820 490 820 600 {lab=VSS}
N 620 450 620 600 {lab=VSS}
N 1080 130 1080 300 {lab=pf1}
N 1120 100 1280 100 {lab=pf1}
N 1140 100 1140 170 {lab=pf1}
N 1140 170 1080 170 {lab=pf1}
N 1320 130 1320 300 {lab=rc}
N 1280 330 1280 260 {lab=rc}
N 1280 260 1320 260 {lab=rc}
N 1080 360 1080 400 {lab=sf}
N 1080 400 1320 400 {lab=sf}
N 1320 400 1320 360 {lab=sf}
N 1200 440 1200 400 {lab=sf}
N 1080 70 1080 0 {lab=VDD}
N 1320 70 1320 0 {lab=VDD}
N 1200 500 1200 600 {lab=VSS}
N 1560 220 1560 0 {lab=VDD}
N 1560 380 1560 600 {lab=VSS}
N 1500 260 1490 260 {lab=rinp}
N 1500 280 1490 280 {lab=rinn}
N 1500 320 1490 320 {lab=vbn}
N 1500 340 1490 340 {lab=vcn}
N 1500 360 1490 360 {lab=vcc}
N 1620 260 1630 260 {lab=rop}
N 1620 280 1630 280 {lab=ron}
N 1620 320 1630 320 {lab=vloop}
N 1620 340 1630 340 {lab=vcp}
N 1620 360 1630 360 {lab=rlg}
N 1800 220 1800 0 {lab=VDD}
N 1800 380 1800 600 {lab=VSS}
N 1740 260 1730 260 {lab=rinp}
N 1740 280 1730 280 {lab=rinn}
N 1740 320 1730 320 {lab=vbn}
N 1740 340 1730 340 {lab=vcn}
N 1740 360 1730 360 {lab=vcc}
N 1860 260 1870 260 {lab=rop}
N 1860 280 1870 280 {lab=ron}
N 1860 320 1870 320 {lab=vloop}
N 1860 340 1870 340 {lab=vcp}
N 1860 360 1870 360 {lab=rlg}
N 2040 220 2040 0 {lab=VDD}
N 2040 380 2040 600 {lab=VSS}
N 1980 260 1970 260 {lab=rinp}
N 1980 280 1970 280 {lab=rinn}
N 1980 320 1970 320 {lab=vbn}
N 1980 340 1970 340 {lab=vcn}
N 1980 360 1970 360 {lab=vcc}
N 2100 260 2110 260 {lab=rop}
N 2100 280 2110 280 {lab=ron}
N 2100 320 2110 320 {lab=vloop}
N 2100 340 2110 340 {lab=vcp}
N 2100 360 2110 360 {lab=rlg}
N 2280 220 2280 0 {lab=VDD}
N 2280 380 2280 600 {lab=VSS}
N 2220 260 2210 260 {lab=rinp}
N 2220 280 2210 280 {lab=rinn}
N 2220 320 2210 320 {lab=vbn}
N 2220 340 2210 340 {lab=vcn}
N 2220 360 2210 360 {lab=vcc}
N 2340 260 2350 260 {lab=rop}
N 2340 280 2350 280 {lab=ron}
N 2340 320 2350 320 {lab=vloop}
N 2340 340 2350 340 {lab=vcp}
N 2340 360 2350 360 {lab=rlg}
N 2560 130 2560 430 {lab=pn1}
N 2520 100 2520 160 {lab=pn1}
N 2520 160 2560 160 {lab=pn1}
N 2560 180 2640 180 {lab=pn1}
N 2640 180 2640 100 {lab=pn1}
N 2640 100 2680 100 {lab=pn1}
N 2560 70 2560 0 {lab=VDD}
N 2720 70 2720 0 {lab=VDD}
N 2720 510 2720 600 {lab=VSS}
N 2560 490 2560 600 {lab=VSS}
N 2720 130 2720 200 {lab=ron}
N 2720 200 3200 200 {lab=ron}
N 2720 450 2720 400 {lab=rop}
N 2720 400 3200 400 {lab=rop}
N 2840 330 2840 400 {lab=rop}
N 2840 270 2840 200 {lab=ron}
N 3080 440 3080 400 {lab=rop}
N 3080 500 3080 600 {lab=VSS}
N 3080 230 3080 200 {lab=ron}
N 3080 290 3080 305 {lab=VSS}
N 3420 240 3420 0 {lab=VDD}
N 3420 360 3420 600 {lab=VSS}
N 3360 260 3350 260 {lab=rop}
N 3360 280 3350 280 {lab=ron}
N 3360 300 3350 300 {lab=vcm}
N 3360 320 3350 320 {lab=vbn}
N 3360 340 3350 340 {lab=vcn}
N 3480 320 3490 320 {lab=vloop}
N 3480 340 3490 340 {lab=vcc}
N 3480 300 3490 300 {lab=rfb}
N 3680 130 3680 350 {lab=pe1}
N 3640 100 3640 170 {lab=pe1}
N 3640 170 3680 170 {lab=pe1}
N 3680 200 3790 200 {lab=pe1}
N 3790 200 3790 100 {lab=pe1}
N 3790 100 3840 100 {lab=pe1}
N 3880 130 3880 350 {lab=vtune}
N 3880 240 4220 240 {lab=vtune}
N 4000 240 4000 380 {lab=vtune}
N 4000 380 4040 380 {lab=vtune}
N 3680 410 3680 440 {lab=se}
N 3680 440 3880 440 {lab=se}
N 3880 440 3880 410 {lab=se}
N 3760 470 3760 440 {lab=se}
N 4080 350 4080 335 {lab=VSS}
N 3680 70 3680 0 {lab=VDD}
N 3880 70 3880 0 {lab=VDD}
N 3760 530 3760 600 {lab=VSS}
N 4080 410 4080 600 {lab=VSS}
N 40 1000 2020 1000 {lab=VDD}
N 40 1500 2020 1500 {lab=VSS}
N 480 1150 480 1090 {lab=vcn}
N 480 1090 520 1090 {lab=vcn}
N 160 1180 160 1220 {lab=sr1}
N 160 1220 520 1220 {lab=sr1}
N 520 1220 520 1180 {lab=sr1}
N 360 1180 360 1220 {lab=sr1}
N 360 1220 360 1290 {lab=sr1}
N 360 1350 360 1500 {lab=VSS}
N 360 1120 360 1000 {lab=VDD}
N 160 1120 160 1000 {lab=VDD}
N 720 1080 720 1290 {lab=pb}
N 560 1050 680 1050 {lab=pb}
N 680 1050 680 1120 {lab=pb}
N 680 1120 720 1120 {lab=pb}
N 720 1140 815 1140 {lab=pb}
N 815 1140 815 1050 {lab=pb}
N 815 1050 860 1050 {lab=pb}
N 720 1350 720 1500 {lab=VSS}
N 520 1020 520 1000 {lab=VDD}
N 720 1020 720 1000 {lab=VDD}
N 900 1020 900 1000 {lab=VDD}
N 520 1080 520 1120 {lab=vcn}
N 900 1080 900 1120 {lab=vcc}
N 860 1150 860 1090 {lab=vcc}
N 860 1090 900 1090 {lab=vcc}
N 900 1180 900 1220 {lab=sr2}
N 900 1220 1300 1220 {lab=sr2}
N 1300 1220 1300 1180 {lab=sr2}
N 1100 1180 1100 1220 {lab=sr2}
N 1100 1220 1100 1290 {lab=sr2}
N 1100 1350 1100 1500 {lab=VSS}
N 1100 1120 1100 1000 {lab=VDD}
N 1300 1120 1300 1000 {lab=VDD}
N 1500 1070 1500 1050 {lab=rop}
N 1500 1130 1500 1300 {lab=rcmp}
N 1500 1300 1540 1300 {lab=rcmp}
N 1580 1270 1580 1255 {lab=VSS}
N 1580 1330 1580 1500 {lab=VSS}
N 1760 1070 1760 1050 {lab=ron}
N 1760 1130 1760 1300 {lab=rcmn}
N 1760 1300 1800 1300 {lab=rcmn}
N 1840 1270 1840 1255 {lab=VSS}
N 1840 1330 1840 1500 {lab=VSS}
N 2120 1020 2120 1000 {lab=VDD}
N 2080 1050 2080 1100 {lab=np1}
N 2080 1100 2120 1100 {lab=np1}
N 2120 1080 2120 1130 {lab=np1}
N 2120 1190 2120 1290 {lab=vcp}
N 2120 1230 4220 1230 {lab=vcp}
N 2120 1350 2120 1500 {lab=VSS}
N 2020 1000 2120 1000 {lab=VDD}
N 2020 1500 2120 1500 {lab=VSS}
C {lab_pin.sym} 780 460 0 0 {name=l1 lab=iD}
C {lab_pin.sym} 580 420 0 0 {name=l2 lab=iD}
C {lab_pin.sym} 620 300 0 1 {name=l3 lab=pd1}
C {lab_pin.sym} 820 160 0 0 {name=l4 lab=rinp}
C {lab_pin.sym} 880 275 0 1 {name=l5 lab=rc}
C {lab_pin.sym} 820 395 0 0 {name=l6 lab=rinn}
C {lab_pin.sym} 800 220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 800 330 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1080 250 0 0 {name=l9 lab=pf1}
C {lab_pin.sym} 1320 200 0 1 {name=l10 lab=rc}
C {lab_pin.sym} 1120 330 0 1 {name=l11 lab=rcmp}
C {lab_pin.sym} 1020 330 0 1 {name=l199 lab=rcmn}
C {lab_wire.sym} 1140 400 0 0 {name=l12 lab=sf}
C {lab_pin.sym} 1160 470 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1490 260 0 0 {name=l14 lab=rinp}
C {lab_pin.sym} 1490 280 0 0 {name=l15 lab=rinn}
C {lab_pin.sym} 1490 320 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1490 340 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1490 360 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} 1630 260 0 1 {name=l19 lab=rop}
C {lab_pin.sym} 1630 280 0 1 {name=l20 lab=ron}
C {lab_pin.sym} 1630 320 0 1 {name=l21 lab=vloop}
C {lab_pin.sym} 1630 340 0 1 {name=l22 lab=vcp}
C {lab_pin.sym} 1630 360 0 1 {name=l23 lab=rlg}
C {lab_pin.sym} 1730 260 0 0 {name=l24 lab=rinp}
C {lab_pin.sym} 1730 280 0 0 {name=l25 lab=rinn}
C {lab_pin.sym} 1730 320 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1730 340 0 0 {name=l27 lab=vcn}
C {lab_pin.sym} 1730 360 0 0 {name=l28 lab=vcc}
C {lab_pin.sym} 1870 260 0 1 {name=l29 lab=rop}
C {lab_pin.sym} 1870 280 0 1 {name=l30 lab=ron}
C {lab_pin.sym} 1870 320 0 1 {name=l31 lab=vloop}
C {lab_pin.sym} 1870 340 0 1 {name=l32 lab=vcp}
C {lab_pin.sym} 1870 360 0 1 {name=l33 lab=rlg}
C {lab_pin.sym} 1970 260 0 0 {name=l34 lab=rinp}
C {lab_pin.sym} 1970 280 0 0 {name=l35 lab=rinn}
C {lab_pin.sym} 1970 320 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1970 340 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 1970 360 0 0 {name=l38 lab=vcc}
C {lab_pin.sym} 2110 260 0 1 {name=l39 lab=rop}
C {lab_pin.sym} 2110 280 0 1 {name=l40 lab=ron}
C {lab_pin.sym} 2110 320 0 1 {name=l41 lab=vloop}
C {lab_pin.sym} 2110 340 0 1 {name=l42 lab=vcp}
C {lab_pin.sym} 2110 360 0 1 {name=l43 lab=rlg}
C {lab_pin.sym} 2210 260 0 0 {name=l44 lab=rinp}
C {lab_pin.sym} 2210 280 0 0 {name=l45 lab=rinn}
C {lab_pin.sym} 2210 320 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 2210 340 0 0 {name=l47 lab=vcn}
C {lab_pin.sym} 2210 360 0 0 {name=l48 lab=vcc}
C {lab_pin.sym} 2350 260 0 1 {name=l49 lab=rop}
C {lab_pin.sym} 2350 280 0 1 {name=l50 lab=ron}
C {lab_pin.sym} 2350 320 0 1 {name=l51 lab=vloop}
C {lab_pin.sym} 2350 340 0 1 {name=l52 lab=vcp}
C {lab_pin.sym} 2350 360 0 1 {name=l53 lab=rlg}
C {lab_pin.sym} 2560 300 0 1 {name=l54 lab=pn1}
C {lab_pin.sym} 2520 460 0 0 {name=l55 lab=iN}
C {lab_pin.sym} 2680 480 0 0 {name=l56 lab=iN}
C {lab_pin.sym} 3200 200 0 1 {name=l57 lab=ron}
C {lab_pin.sym} 3200 400 0 1 {name=l58 lab=rop}
C {lab_pin.sym} 2820 300 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 3080 305 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 3350 260 0 0 {name=l61 lab=rop}
C {lab_pin.sym} 3350 280 0 0 {name=l62 lab=ron}
C {lab_pin.sym} 3350 300 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 3350 320 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 3350 340 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 3490 320 0 1 {name=l66 lab=vloop}
C {lab_pin.sym} 3490 340 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 3490 300 0 1 {name=l68 lab=rfb}
C {lab_pin.sym} 3640 380 0 0 {name=l69 lab=rop}
C {lab_pin.sym} 3920 380 0 1 {name=l70 lab=ron}
C {lab_pin.sym} 3680 280 0 1 {name=l71 lab=pe1}
C {lab_wire.sym} 3820 440 0 0 {name=l72 lab=se}
C {lab_pin.sym} 3720 500 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 4080 335 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 40 1000 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 40 1500 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 320 1150 0 0 {name=l77 lab=rcmp}
C {lab_pin.sym} 120 1150 0 0 {name=l78 lab=rcmn}
C {lab_wire.sym} 440 1220 0 0 {name=l79 lab=sr1}
C {lab_pin.sym} 320 1320 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 720 1200 0 1 {name=l81 lab=pb}
C {lab_pin.sym} 680 1320 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 520 1100 0 0 {name=l83 lab=vcn}
C {lab_pin.sym} 1060 1150 0 0 {name=l84 lab=rcmp}
C {lab_pin.sym} 1260 1150 0 0 {name=l85 lab=rcmn}
C {lab_pin.sym} 900 1105 0 1 {name=l86 lab=vcc}
C {lab_wire.sym} 1000 1220 0 0 {name=l87 lab=sr2}
C {lab_pin.sym} 1060 1320 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1500 1050 0 1 {name=l89 lab=rop}
C {lab_pin.sym} 1480 1100 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1500 1200 0 0 {name=l91 lab=rcmp}
C {lab_pin.sym} 1580 1255 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1760 1050 0 1 {name=l93 lab=ron}
C {lab_pin.sym} 1740 1100 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1760 1200 0 0 {name=l95 lab=rcmn}
C {lab_pin.sym} 1840 1255 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2120 1115 0 1 {name=l97 lab=np1}
C {lab_pin.sym} 2100 1160 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2080 1320 0 0 {name=l99 lab=vbn}
C {cmfb_dda.sym} 3420 800 0 0 {name=xrcm2}
N 3360 760 3350 760 {lab=rop}
C {lab_pin.sym} 3350 760 0 0 {name=l200 lab=rop}
N 3360 780 3350 780 {lab=ron}
C {lab_pin.sym} 3350 780 0 0 {name=l201 lab=ron}
N 3360 800 3350 800 {lab=vcm}
C {lab_pin.sym} 3350 800 0 0 {name=l202 lab=vcm}
N 3360 820 3350 820 {lab=vbn}
C {lab_pin.sym} 3350 820 0 0 {name=l203 lab=vbn}
N 3360 840 3350 840 {lab=vcn}
C {lab_pin.sym} 3350 840 0 0 {name=l204 lab=vcn}
N 3480 820 3490 820 {lab=vloop}
C {lab_pin.sym} 3490 820 0 1 {name=l205 lab=vloop}
N 3480 840 3490 840 {lab=vcc}
C {lab_pin.sym} 3490 840 0 1 {name=l206 lab=vcc}
N 3480 800 3490 800 {lab=rfb}
C {lab_pin.sym} 3490 800 0 1 {name=l207 lab=rfb}
N 3420 740 3420 730 {lab=VDD}
C {lab_pin.sym} 3420 730 0 0 {name=l208 lab=VDD}
N 3420 860 3420 870 {lab=VSS}
C {lab_pin.sym} 3420 870 0 0 {name=l209 lab=VSS}
C {cmfb_dda.sym} 3420 1000 0 0 {name=xrcm3}
N 3360 960 3350 960 {lab=rop}
C {lab_pin.sym} 3350 960 0 0 {name=l210 lab=rop}
N 3360 980 3350 980 {lab=ron}
C {lab_pin.sym} 3350 980 0 0 {name=l211 lab=ron}
N 3360 1000 3350 1000 {lab=vcm}
C {lab_pin.sym} 3350 1000 0 0 {name=l212 lab=vcm}
N 3360 1020 3350 1020 {lab=vbn}
C {lab_pin.sym} 3350 1020 0 0 {name=l213 lab=vbn}
N 3360 1040 3350 1040 {lab=vcn}
C {lab_pin.sym} 3350 1040 0 0 {name=l214 lab=vcn}
N 3480 1020 3490 1020 {lab=vloop}
C {lab_pin.sym} 3490 1020 0 1 {name=l215 lab=vloop}
N 3480 1040 3490 1040 {lab=vcc}
C {lab_pin.sym} 3490 1040 0 1 {name=l216 lab=vcc}
N 3480 1000 3490 1000 {lab=rfb}
C {lab_pin.sym} 3490 1000 0 1 {name=l217 lab=rfb}
N 3420 940 3420 930 {lab=VDD}
C {lab_pin.sym} 3420 930 0 0 {name=l218 lab=VDD}
N 3420 1060 3420 1070 {lab=VSS}
C {lab_pin.sym} 3420 1070 0 0 {name=l219 lab=VSS}
C {cmfb_dda.sym} 3420 1200 0 0 {name=xrcm4}
N 3360 1160 3350 1160 {lab=rop}
C {lab_pin.sym} 3350 1160 0 0 {name=l220 lab=rop}
N 3360 1180 3350 1180 {lab=ron}
C {lab_pin.sym} 3350 1180 0 0 {name=l221 lab=ron}
N 3360 1200 3350 1200 {lab=vcm}
C {lab_pin.sym} 3350 1200 0 0 {name=l222 lab=vcm}
N 3360 1220 3350 1220 {lab=vbn}
C {lab_pin.sym} 3350 1220 0 0 {name=l223 lab=vbn}
N 3360 1240 3350 1240 {lab=vcn}
C {lab_pin.sym} 3350 1240 0 0 {name=l224 lab=vcn}
N 3480 1220 3490 1220 {lab=vloop}
C {lab_pin.sym} 3490 1220 0 1 {name=l225 lab=vloop}
N 3480 1240 3490 1240 {lab=vcc}
C {lab_pin.sym} 3490 1240 0 1 {name=l226 lab=vcc}
N 3480 1200 3490 1200 {lab=rfb}
C {lab_pin.sym} 3490 1200 0 1 {name=l227 lab=rfb}
N 3420 1140 3420 1130 {lab=VDD}
C {lab_pin.sym} 3420 1130 0 0 {name=l228 lab=VDD}
N 3420 1260 3420 1270 {lab=VSS}
C {lab_pin.sym} 3420 1270 0 0 {name=l229 lab=VSS}
T {four cmfb_dda in parallel: the replica's loads are four units of gate
capacitance, and four diodes keep the loop's mirror pole where a single
node's is, for 60 deg of margin} 3520 760 0 0 0.2 0.2 {}
