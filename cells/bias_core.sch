v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core} -20 -380 0 0 0.3 0.3 {}
T {bias outputs} 440 -380 0 0 0.3 0.3 {}
T {start-up} 920 -380 0 0 0.3 0.3 {}
T {M2 is four M1 widths, so gm(M1) = 1/R1 in strong inversion} -20 -340 0 0 0.2 0.2 {}
T {M3, M4 at twice the unit width lower Vsg, which keeps M2 out of triode at ss, -40 C, 1.62 V} -20 -320 0 0 0.2 0.2 {}
T {M1 is the unit sink (W=4 L=2, 5 uA), so vbn is its gate} 200 60 0 0 0.2 0.2 {}
T {M6 is the unit source (W=8 L=2)} 200 80 0 0 0.2 0.2 {}
T {M5 is 4 % wider than the unit so that a cascoded unit source, at 0.3 V of Vsd, carries 5 uA} 200 100 0 0 0.2 0.2 {}
T {M8 lvt at 1/12 of the cascode W/L leaves 0.2..0.4 V across the source device} 200 120 0 0 0.2 0.2 {}
T {R1 = 91 um / 2 um sets 5 uA at tt} -20 220 0 0 0.2 0.2 {}
T {M9 long and weak (about 1 uA, against 5 uA in M10)} 920 200 0 0 0.2 0.2 {}
T {M10 pulls start low once vbn is up} 920 220 0 0 0.2 0.2 {}
T {M11 pulls pgate to VSS, not into M1, because} 920 240 0 0 0.2 0.2 {}
T {a diode clamp there leaves pgate above the ss PMOS threshold} 920 260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -220 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -180 0 0 {name=p4 lab=vbp}
C {opin.sym} -300 -140 0 0 {name=p5 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -200 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 260 -170 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 260 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=degen}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 260 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 160 0 0 {name=R1 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=degen}
C {lab_pin.sym} 20 190 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 0 160 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 460 -200 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 500 -170 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 500 -200 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M5 L=2 W=4.15 nf=1 mult=1 ad=1.2035 as=1.2035 pd=8.88 ps=8.88 nrd=0.0699 nrs=0.0699 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 460 0 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -200 0 0 {name=M8 L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 700 -200 0 0 {name=l29 lab=vbpc}
C {lab_pin.sym} 740 -170 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 740 -200 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} 700 0 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 740 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=M9 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 940 -200 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 980 -170 0 0 {name=l38 lab=start}
C {lab_pin.sym} 980 -200 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l40 lab=start}
C {lab_pin.sym} 940 0 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 980 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=start}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l47 lab=VSS}
