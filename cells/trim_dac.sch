v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed 92 LSB per branch} -40 -560 0 0 0.3 0.3 {}
T {binary bits 1 2 4 8 16 LSB} 560 -560 0 0 0.3 0.3 {}
T {A group of n units is one unit-size device with mult=n. The kit bins its models by drawn width,} 560 -520 0 0 0.2 0.2 {}
T {so one device of n unit widths carries about a quarter less per unit than the unit itself. Its mismatch} 560 -500 0 0 0.2 0.2 {}
T {term scales with 1/sqrt(W L mult), which gives the group the statistics of n separate units.} 560 -480 0 0 0.2 0.2 {}
T {unit source W=5 L=20: W/L near 0.06 of the vbp unit gives 0.3 uA, and 100 um2 gives about 0.6 % sigma per unit} 560 -440 0 0 0.2 0.2 {}
T {lvt unit cascodes W=1 L=1 leave the units about 0.3 V of Vsd} 560 -420 0 0 0.2 0.2 {}
T {lvt switches, because the pins sit at 0.4..0.9 V} 560 -400 0 0 0.2 0.2 {}
T {switch drive} 560 140 0 0 0.3 0.3 {}
T {weak pulls (code 16 when the pins float)} 560 420 0 0 0.3 0.3 {}
T {about 0.2 uA each, mirrored from vbp} -40 420 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=trim0}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=trim2}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=trim3}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=trim4}
C {opin.sym} -300 -40 0 0 {name=p10 lab=iN}
C {opin.sym} -300 0 0 0 {name=p11 lab=iD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MSN L=20 W=5 nf=1 mult=92 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=fixed_n}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MCN L=1 W=1 nf=1 mult=92 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=fixed_n}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=iN}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSD L=20 W=5 nf=1 mult=92 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=fixed_d}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MCD L=1 W=1 nf=1 mult=92 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=fixed_d}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 320 -120 0 0 {name=l15 lab=iD}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MS0 L=20 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=unit0}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MC0 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=unit0}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=bit0}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MN0 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=bit0}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=inv0}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=iN}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MD0 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=bit0}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=buf0}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=iD}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MS1 L=20 W=5 nf=1 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1020 -270 0 0 {name=l35 lab=unit1}
C {lab_pin.sym} 1020 -300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -150 0 0 {name=MC1 L=1 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l37 lab=unit1}
C {lab_pin.sym} 980 -150 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 1020 -120 0 0 {name=l39 lab=bit1}
C {lab_pin.sym} 1020 -150 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=bit1}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=inv1}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=iN}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MD1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=bit1}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=buf1}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=iD}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MS2 L=20 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1420 -270 0 0 {name=l51 lab=unit2}
C {lab_pin.sym} 1420 -300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=MC2 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l53 lab=unit2}
C {lab_pin.sym} 1380 -150 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 1420 -120 0 0 {name=l55 lab=bit2}
C {lab_pin.sym} 1420 -150 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=bit2}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=inv2}
C {lab_pin.sym} 1420 30 0 0 {name=l59 lab=iN}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MD2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l61 lab=bit2}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=buf2}
C {lab_pin.sym} 1620 30 0 0 {name=l63 lab=iD}
C {lab_pin.sym} 1620 0 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MS3 L=20 W=5 nf=1 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1820 -270 0 0 {name=l67 lab=unit3}
C {lab_pin.sym} 1820 -300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=MC3 L=1 W=1 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l69 lab=unit3}
C {lab_pin.sym} 1780 -150 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 1820 -120 0 0 {name=l71 lab=bit3}
C {lab_pin.sym} 1820 -150 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l73 lab=bit3}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=inv3}
C {lab_pin.sym} 1820 30 0 0 {name=l75 lab=iN}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MD3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l77 lab=bit3}
C {lab_pin.sym} 1980 0 0 0 {name=l78 lab=buf3}
C {lab_pin.sym} 2020 30 0 0 {name=l79 lab=iD}
C {lab_pin.sym} 2020 0 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MS4 L=20 W=5 nf=1 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 2220 -270 0 0 {name=l83 lab=unit4}
C {lab_pin.sym} 2220 -300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -150 0 0 {name=MC4 L=1 W=1 nf=1 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l85 lab=unit4}
C {lab_pin.sym} 2180 -150 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 2220 -120 0 0 {name=l87 lab=bit4}
C {lab_pin.sym} 2220 -150 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l89 lab=bit4}
C {lab_pin.sym} 2180 0 0 0 {name=l90 lab=inv4}
C {lab_pin.sym} 2220 30 0 0 {name=l91 lab=iN}
C {lab_pin.sym} 2220 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MD4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l93 lab=bit4}
C {lab_pin.sym} 2380 0 0 0 {name=l94 lab=buf4}
C {lab_pin.sym} 2420 30 0 0 {name=l95 lab=iD}
C {lab_pin.sym} 2420 0 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l98 lab=trim0}
C {lab_pin.sym} 620 230 0 0 {name=l99 lab=inv0}
C {lab_pin.sym} 620 200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l101 lab=inv0}
C {lab_pin.sym} 580 320 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 620 350 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 320 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MBP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l106 lab=inv0}
C {lab_pin.sym} 820 230 0 0 {name=l107 lab=buf0}
C {lab_pin.sym} 820 200 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l109 lab=buf0}
C {lab_pin.sym} 780 320 0 0 {name=l110 lab=inv0}
C {lab_pin.sym} 820 350 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 320 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l114 lab=trim1}
C {lab_pin.sym} 1020 230 0 0 {name=l115 lab=inv1}
C {lab_pin.sym} 1020 200 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l117 lab=inv1}
C {lab_pin.sym} 980 320 0 0 {name=l118 lab=trim1}
C {lab_pin.sym} 1020 350 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l122 lab=inv1}
C {lab_pin.sym} 1220 230 0 0 {name=l123 lab=buf1}
C {lab_pin.sym} 1220 200 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l125 lab=buf1}
C {lab_pin.sym} 1180 320 0 0 {name=l126 lab=inv1}
C {lab_pin.sym} 1220 350 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l130 lab=trim2}
C {lab_pin.sym} 1420 230 0 0 {name=l131 lab=inv2}
C {lab_pin.sym} 1420 200 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l133 lab=inv2}
C {lab_pin.sym} 1380 320 0 0 {name=l134 lab=trim2}
C {lab_pin.sym} 1420 350 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1420 320 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l138 lab=inv2}
C {lab_pin.sym} 1620 230 0 0 {name=l139 lab=buf2}
C {lab_pin.sym} 1620 200 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l141 lab=buf2}
C {lab_pin.sym} 1580 320 0 0 {name=l142 lab=inv2}
C {lab_pin.sym} 1620 350 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 320 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l146 lab=trim3}
C {lab_pin.sym} 1820 230 0 0 {name=l147 lab=inv3}
C {lab_pin.sym} 1820 200 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l149 lab=inv3}
C {lab_pin.sym} 1780 320 0 0 {name=l150 lab=trim3}
C {lab_pin.sym} 1820 350 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1820 320 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MBP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l154 lab=inv3}
C {lab_pin.sym} 2020 230 0 0 {name=l155 lab=buf3}
C {lab_pin.sym} 2020 200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l157 lab=buf3}
C {lab_pin.sym} 1980 320 0 0 {name=l158 lab=inv3}
C {lab_pin.sym} 2020 350 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2020 320 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=l162 lab=trim4}
C {lab_pin.sym} 2220 230 0 0 {name=l163 lab=inv4}
C {lab_pin.sym} 2220 200 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l165 lab=inv4}
C {lab_pin.sym} 2180 320 0 0 {name=l166 lab=trim4}
C {lab_pin.sym} 2220 350 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 320 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MBP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l170 lab=inv4}
C {lab_pin.sym} 2420 230 0 0 {name=l171 lab=buf4}
C {lab_pin.sym} 2420 200 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l173 lab=buf4}
C {lab_pin.sym} 2380 320 0 0 {name=l174 lab=inv4}
C {lab_pin.sym} 2420 350 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2420 320 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPB L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l178 lab=vbp}
C {lab_pin.sym} 20 510 0 0 {name=l179 lab=pulldown}
C {lab_pin.sym} 20 480 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l181 lab=pulldown}
C {lab_pin.sym} -20 600 0 0 {name=l182 lab=pulldown}
C {lab_pin.sym} 20 630 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MP0 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l185 lab=trim0}
C {lab_pin.sym} 580 600 0 0 {name=l186 lab=pulldown}
C {lab_pin.sym} 620 630 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MP1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l189 lab=trim1}
C {lab_pin.sym} 980 600 0 0 {name=l190 lab=pulldown}
C {lab_pin.sym} 1020 630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MP2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l193 lab=trim2}
C {lab_pin.sym} 1380 600 0 0 {name=l194 lab=pulldown}
C {lab_pin.sym} 1420 630 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MP3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l197 lab=trim3}
C {lab_pin.sym} 1780 600 0 0 {name=l198 lab=pulldown}
C {lab_pin.sym} 1820 630 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 480 0 0 {name=MP4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 2180 480 0 0 {name=l202 lab=vbp}
C {lab_pin.sym} 2220 510 0 0 {name=l203 lab=trim4}
C {lab_pin.sym} 2220 480 0 0 {name=l204 lab=VDD}
