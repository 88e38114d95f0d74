v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm_u servo. R_ref carries I_D/10 and puts V_R near 80 mV across a replica of four k = 1 cells;
the error amplifier moves vtune until the replica's current equals I_N/2.5, so Gm_u = (I_N/I_D)/R_ref.
The vcn and vcc stacks copy the cell's input and steering devices, so the cell's inner nodes keep
their headroom as the thresholds move.} -40 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=iN}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=iD}
C {opin.sym} -300 -220 0 0 {name=p7 lab=vtune}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=vloop}
C {opin.sym} -300 -160 0 0 {name=p9 lab=rfb}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=rlg}
C {opin.sym} -300 -100 0 0 {name=p11 lab=vcn}
C {opin.sym} -300 -70 0 0 {name=p12 lab=vcc}
C {opin.sym} -300 -40 0 0 {name=p13 lab=vcp}
T {DAC inputs} 80 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MdN W=52 L=8 nf=5 mult=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {I_N diode, 32 uA at code 16; fingers match the 2/5 copies, L=8 for matching} 130 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=iN}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=iN}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MdD W=52 L=8 nf=10 mult=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {I_D diode, ten fingers of the I_D/10 copies} 330 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=iD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iD}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=VSS}
T {V_R: I_D/10 in at rinp, out at rinn, through the two R_ref halves; long mirrors, because their mismatch moves Gm_u like a trim error} 480 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MsD1 W=5.2 L=8 nf=1 mult=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {I_D/10 sink} 530 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=rinn}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=iD}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MsD2 W=5.2 L=8 nf=1 mult=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=pd1}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=iD}
C {lab_pin.sym} 720 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MpD1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=pd1}
C {lab_pin.sym} 920 0 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l20 lab=pd1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MpD2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {I_D/10 source} 1130 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=pd1}
C {lab_pin.sym} 1120 0 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l24 lab=rinp}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=Rr1 W=2 L=75 model=res_high_po spiceprefix=X mult=1}
T {R_ref half, 12.4 k, as wide as Rs so both track} 1320 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l25 lab=rinp}
C {lab_pin.sym} 1300 30 0 0 {name=l26 lab=rc}
C {lab_pin.sym} 1280 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=Rr2 W=2 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l28 lab=rc}
C {lab_pin.sym} 1500 30 0 0 {name=l29 lab=rinn}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=VSS}
T {vcm follower for the R_ref midpoint: it carries only the source-sink mismatch, so vcm stays gates only} 80 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MF1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l31 lab=pf1}
C {lab_pin.sym} 80 200 0 0 {name=l32 lab=vcm}
C {lab_pin.sym} 120 200 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 120 230 0 0 {name=l34 lab=sf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MF2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=rc}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=rc}
C {lab_pin.sym} 320 200 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=sf}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MFT W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l39 lab=sf}
C {lab_pin.sym} 480 200 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 520 200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 520 230 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MFP1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l44 lab=pf1}
C {lab_pin.sym} 720 200 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 720 230 0 0 {name=l46 lab=pf1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MFP2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=pf1}
C {lab_pin.sym} 920 200 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l50 lab=rc}
T {I_N/2.5 taken from rop and given to ron, so it only moves the difference} 80 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MsN1 W=20.8 L=8 nf=2 mult=1 ad=6.032 as=6.032 pd=42.18 ps=42.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l51 lab=rop}
C {lab_pin.sym} 80 400 0 0 {name=l52 lab=iN}
C {lab_pin.sym} 120 400 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 120 430 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MsN2 W=20.8 L=8 nf=2 mult=1 ad=6.032 as=6.032 pd=42.18 ps=42.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=pn1}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=iN}
C {lab_pin.sym} 320 400 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 320 430 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MpN1 W=16 L=8 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l60 lab=pn1}
C {lab_pin.sym} 520 400 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 520 430 0 0 {name=l62 lab=pn1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MpN2 W=16 L=8 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l64 lab=pn1}
C {lab_pin.sym} 720 400 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 720 430 0 0 {name=l66 lab=ron}
T {replica: four k = 1 cells, their own cmfb, and R_L to turn the current error into a voltage} 80 520 0 0 0.3 0.3 {}
C {gm_cell.sym} 200 700 0 0 {name=xr1 k=1 rsk=1}
C {lab_pin.sym} 200 620 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 200 780 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 140 660 0 0 {name=l69 lab=rinp}
C {lab_pin.sym} 140 680 0 0 {name=l70 lab=rinn}
C {lab_pin.sym} 260 660 0 0 {name=l71 lab=rop}
C {lab_pin.sym} 260 680 0 0 {name=l72 lab=ron}
C {lab_pin.sym} 140 720 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 140 740 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 140 760 0 0 {name=l75 lab=vcc}
C {lab_pin.sym} 260 720 0 0 {name=l76 lab=vloop}
C {lab_pin.sym} 260 740 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 260 760 0 0 {name=l78 lab=rlg}
C {gm_cell.sym} 500 700 0 0 {name=xr2 k=1 rsk=1}
C {lab_pin.sym} 500 620 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 500 780 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 440 660 0 0 {name=l81 lab=rinp}
C {lab_pin.sym} 440 680 0 0 {name=l82 lab=rinn}
C {lab_pin.sym} 560 660 0 0 {name=l83 lab=rop}
C {lab_pin.sym} 560 680 0 0 {name=l84 lab=ron}
C {lab_pin.sym} 440 720 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 440 740 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 440 760 0 0 {name=l87 lab=vcc}
C {lab_pin.sym} 560 720 0 0 {name=l88 lab=vloop}
C {lab_pin.sym} 560 740 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 560 760 0 0 {name=l90 lab=rlg}
C {gm_cell.sym} 800 700 0 0 {name=xr3 k=1 rsk=1}
C {lab_pin.sym} 800 620 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 800 780 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 740 660 0 0 {name=l93 lab=rinp}
C {lab_pin.sym} 740 680 0 0 {name=l94 lab=rinn}
C {lab_pin.sym} 860 660 0 0 {name=l95 lab=rop}
C {lab_pin.sym} 860 680 0 0 {name=l96 lab=ron}
C {lab_pin.sym} 740 720 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 740 740 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 740 760 0 0 {name=l99 lab=vcc}
C {lab_pin.sym} 860 720 0 0 {name=l100 lab=vloop}
C {lab_pin.sym} 860 740 0 0 {name=l101 lab=vcp}
C {lab_pin.sym} 860 760 0 0 {name=l102 lab=rlg}
C {gm_cell.sym} 1100 700 0 0 {name=xr4 k=1 rsk=1}
C {lab_pin.sym} 1100 620 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1100 780 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1040 660 0 0 {name=l105 lab=rinp}
C {lab_pin.sym} 1040 680 0 0 {name=l106 lab=rinn}
C {lab_pin.sym} 1160 660 0 0 {name=l107 lab=rop}
C {lab_pin.sym} 1160 680 0 0 {name=l108 lab=ron}
C {lab_pin.sym} 1040 720 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1040 740 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 1040 760 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 1160 720 0 0 {name=l112 lab=vloop}
C {lab_pin.sym} 1160 740 0 0 {name=l113 lab=vcp}
C {lab_pin.sym} 1160 760 0 0 {name=l114 lab=rlg}
C {cmfb_dda.sym} 1400 700 0 0 {name=xrcm}
C {lab_pin.sym} 1400 640 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1400 760 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1340 660 0 0 {name=l117 lab=rop}
C {lab_pin.sym} 1340 680 0 0 {name=l118 lab=ron}
C {lab_pin.sym} 1340 700 0 0 {name=l119 lab=vcm}
C {lab_pin.sym} 1340 720 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 1340 740 0 0 {name=l121 lab=vcn}
C {lab_pin.sym} 1460 720 0 0 {name=l207 lab=vloop}
C {lab_pin.sym} 1460 740 0 0 {name=l208 lab=vcp}
C {lab_pin.sym} 1460 700 0 0 {name=l122 lab=rfb}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RL W=1 L=76 model=res_high_po spiceprefix=X mult=1}
T {R_L, 25 k: keeps the replica pole near 12 MHz, well above the loop crossover} 1620 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 670 0 0 {name=l123 lab=rop}
C {lab_pin.sym} 1600 730 0 0 {name=l124 lab=ron}
C {lab_pin.sym} 1580 700 0 0 {name=l125 lab=VSS}
T {error amplifier, vtune rises with rop - ron; 1 uA tail keeps its gm low, and 32 um2 pairs keep its offset under 1 mV} 80 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1000 0 0 {name=ME1 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l126 lab=pe1}
C {lab_pin.sym} 80 1000 0 0 {name=l127 lab=rop}
C {lab_pin.sym} 120 1000 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 120 1030 0 0 {name=l129 lab=se}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=ME2 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l130 lab=vtune}
C {lab_pin.sym} 280 1000 0 0 {name=l131 lab=ron}
C {lab_pin.sym} 320 1000 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 320 1030 0 0 {name=l133 lab=se}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MET W=0.8 L=2 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l134 lab=se}
C {lab_pin.sym} 480 1000 0 0 {name=l135 lab=vbn}
C {lab_pin.sym} 520 1000 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 520 1030 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=MEP1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 680 1000 0 0 {name=l139 lab=pe1}
C {lab_pin.sym} 720 1000 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 720 1030 0 0 {name=l141 lab=pe1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MEP2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l143 lab=pe1}
C {lab_pin.sym} 920 1000 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 920 1030 0 0 {name=l145 lab=vtune}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MCt W=20 L=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor, about 3.4 pF: the loop's dominant pole} 1130 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 970 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1080 1000 0 0 {name=l147 lab=vtune}
C {lab_pin.sym} 1120 1000 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1120 1030 0 0 {name=l149 lab=VSS}
T {cascode levels: 5 uA sources from a local PMOS diode, W/L 8 so the sources keep their room at 1.62 V and 125 C} 80 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MNb0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l150 lab=pb}
C {lab_pin.sym} 80 1200 0 0 {name=l151 lab=vbn}
C {lab_pin.sym} 120 1200 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 120 1230 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MPb0 W=16 L=2 nf=2 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l155 lab=pb}
C {lab_pin.sym} 320 1200 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 320 1230 0 0 {name=l157 lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MPcn W=16 L=2 nf=2 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l159 lab=pb}
C {lab_pin.sym} 520 1200 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 520 1230 0 0 {name=l161 lab=vcn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MPcc W=16 L=2 nf=2 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 680 1200 0 0 {name=l163 lab=pb}
C {lab_pin.sym} 720 1200 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 720 1230 0 0 {name=l165 lab=vcc}
T {vcn: a steering copy on an input copy whose gates read rop and ron. The replica's output common mode falls with beta as the ladder nodes' does, so the levels follow the nodes over the codes} 80 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MN3r W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steering copy, std Vt at W/L 6: its Vgs over the follower's puts dp 50 mV above the input's vdsat at every corner, with less spread than a resistor drop} 130 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1370 0 0 {name=l166 lab=vcn}
C {lab_pin.sym} 80 1400 0 0 {name=l167 lab=vcn}
C {lab_pin.sym} 120 1400 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 120 1430 0 0 {name=l169 lab=sr1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=MN1r W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input copy in two halves, one on each filtered replica output, at about a third of the input's density: its lower Vgs adds to M1's room as the pair's Vov grows} 530 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1370 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 480 1400 0 0 {name=l174 lab=rcmp}
C {lab_pin.sym} 520 1400 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 520 1430 0 0 {name=l176 lab=sr1}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MNs1 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l177 lab=sr1}
C {lab_pin.sym} 680 1400 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 720 1400 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 720 1430 0 0 {name=l180 lab=VSS}
T {vcc: an input copy in two halves at three quarters of vcn's density, and a dense cascode copy on top} 80 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MN5r W=0.6 L=0.5 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode copy, short std device at W/L 1.2: its Vov rises hot as the Vt falls, so vcc - vcn grows only as fast as the cells' vdsat} 130 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1570 0 0 {name=l181 lab=vcc}
C {lab_pin.sym} 80 1600 0 0 {name=l182 lab=vcc}
C {lab_pin.sym} 120 1600 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 120 1630 0 0 {name=l184 lab=sr2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1600 0 0 {name=MN1r2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l189 lab=rcmp}
C {lab_pin.sym} 520 1600 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 520 1630 0 0 {name=l191 lab=sr2}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MNs2 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l192 lab=sr2}
C {lab_pin.sym} 680 1600 0 0 {name=l193 lab=vbn}
C {lab_pin.sym} 720 1600 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 720 1630 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1400 0 0 {name=MN1rn W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l214 lab=rcmn}
C {lab_pin.sym} 920 1400 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 920 1430 0 0 {name=l216 lab=sr1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1600 0 0 {name=MN1r2n W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 880 1600 0 0 {name=l218 lab=rcmn}
C {lab_pin.sym} 920 1600 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 920 1630 0 0 {name=l220 lab=sr2}
T {replica outputs, filtered: the level stacks follow them only well below the replica's cmfb loop, because vcn also steers the replica and its cmfb. One filter a side, because a divider between rop and ron stops the op converging at slow} 1100 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1400 0 0 {name=Rtp W=0.35 L=470 model=res_high_po spiceprefix=X mult=1}
T {about 470 k, with 1.7 pF a pole near 200 kHz} 1120 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1370 0 0 {name=l221 lab=rop}
C {lab_pin.sym} 1100 1430 0 0 {name=l222 lab=rcmp}
C {lab_pin.sym} 1080 1400 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1400 0 0 {name=Rtn W=0.35 L=470 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l224 lab=ron}
C {lab_pin.sym} 1300 1430 0 0 {name=l225 lab=rcmn}
C {lab_pin.sym} 1280 1400 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=Ctp W=10 L=20 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor, about 1.7 pF} 1530 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1370 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1480 1400 0 0 {name=l228 lab=rcmp}
C {lab_pin.sym} 1520 1400 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1520 1430 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=Ctn W=10 L=20 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1680 1400 0 0 {name=l232 lab=rcmn}
C {lab_pin.sym} 1720 1400 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1720 1430 0 0 {name=l234 lab=VSS}
T {vcp: a load copy at 5 uA and the RP drop for the load's drain-source room} 80 1720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1800 0 0 {name=MPd W=11.5 L=1.5 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 80 1800 0 0 {name=l197 lab=np1}
C {lab_pin.sym} 120 1800 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 120 1830 0 0 {name=l199 lab=np1}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=RP W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1770 0 0 {name=l200 lab=np1}
C {lab_pin.sym} 300 1830 0 0 {name=l201 lab=vcp}
C {lab_pin.sym} 280 1800 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MNs3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l203 lab=vcp}
C {lab_pin.sym} 480 1800 0 0 {name=l204 lab=vbn}
C {lab_pin.sym} 520 1800 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 520 1830 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=CGr1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1 pF per side: the replica node carries four units of load, so twice the integrator nodes. grounded C} 1820 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 670 0 0 {name=l209 lab=rop}
C {lab_pin.sym} 1800 730 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=CGr2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l211 lab=ron}
C {lab_pin.sym} 2000 730 0 0 {name=l212 lab=VSS}
