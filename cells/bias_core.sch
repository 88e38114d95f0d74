v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} 40 -130 0 0 0.3 0.3 {}
T {constant-gm core} 380 -130 0 0 0.3 0.3 {}
T {bias outputs} 820 -130 0 0 0.3 0.3 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 500 0 1 {name=p2 lab=VSS}
C {opin.sym} 1160 250 0 0 {name=p3 lab=vbn}
C {opin.sym} 1160 170 0 0 {name=p4 lab=vbp}
C {opin.sym} 1160 210 0 0 {name=p5 lab=vbpc}
C {sky130_fd_pr/pfet3_01v8.sym} 500 80 0 1 {name=M3 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
T {M2 is four M1 widths, so gm(M1) = 1/R1 in strong inversion} 380 -95 0 0 0.2 0.2 {}
T {M3, M4 at twice the unit width lower Vsg, which keeps
M2 out of triode at ss, -40 C, 1.62 V} 380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 660 80 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 500 330 0 1 {name=M2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 660 330 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {M1 is the unit sink
(W=4 L=2, 5 uA),
so vbn is its gate} 691 358 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 420 0 0 {name=R1 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
T {R1 = 91 um / 2 um sets 5 uA at tt} 495 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 860 80 0 0 {name=M6 L=2 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
T {M6 is the unit source (W=3.5 L=2), narrow for the
DAC's series unit pairs, which need 1.4 times the overdrive} 820 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 860 330 0 0 {name=M5 L=2 W=4.15 nf=1 mult=1 ad=1.2035 as=1.2035 pd=8.88 ps=8.88 nrd=0.0699 nrs=0.0699 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {M5 is 4 % wider than the unit so that a cascoded unit
source, at 0.3 V of Vsd, carries 5 uA} 820 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 80 0 0 {name=M8 L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {M8 lvt at 1/12 of the cascode W/L leaves 0.2..0.4 V
across the source device} 820 -52 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 330 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 80 80 0 0 {name=M9 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
T {M9 long and weak (about 1 uA, against 5 uA in M10)} 40 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 80 330 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {M10 pulls start low once vbn is up} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 210 240 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {M11 pulls pgate to VSS, not into M1, because
a diode clamp there leaves pgate above the ss PMOS threshold} 40 -65 0 0 0.2 0.2 {}
N -40 0 1040 0 {lab=VDD}
N -40 500 1040 500 {lab=VSS}
N 480 50 480 0 {lab=VDD}
N 680 50 680 0 {lab=VDD}
N 880 50 880 0 {lab=VDD}
N 1040 50 1040 0 {lab=VDD}
N 100 50 100 0 {lab=VDD}
N 680 360 680 500 {lab=VSS}
N 880 360 880 500 {lab=VSS}
N 1040 360 1040 500 {lab=VSS}
N 100 360 100 500 {lab=VSS}
N 230 270 230 500 {lab=VSS}
N 480 450 480 500 {lab=VSS}
N 460 420 460 500 {lab=VSS}
N 480 110 480 300 {lab=pgate}
N 520 80 640 80 {lab=pgate}
N 560 80 560 140 {lab=pgate}
N 560 140 480 140 {lab=pgate}
N 680 110 680 300 {lab=vbn}
N 520 330 640 330 {lab=vbn}
N 600 330 600 270 {lab=vbn}
N 600 270 680 270 {lab=vbn}
N 480 360 480 390 {lab=degen}
N 680 250 820 250 {lab=vbn}
N 820 250 820 330 {lab=vbn}
N 820 330 840 330 {lab=vbn}
N 880 110 880 300 {lab=vbp}
N 840 80 840 130 {lab=vbp}
N 840 130 880 130 {lab=vbp}
N 1040 110 1040 300 {lab=vbpc}
N 1000 80 1000 130 {lab=vbpc}
N 1000 130 1040 130 {lab=vbpc}
N 1040 210 1160 210 {lab=vbpc}
N 100 110 100 300 {lab=start}
N 100 240 190 240 {lab=start}
N 230 210 230 180 {lab=pgate}
N 230 180 480 180 {lab=pgate}
C {lab_pin.sym} 480 200 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 480 375 0 0 {name=l2 lab=degen}
C {lab_pin.sym} 1000 330 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 680 180 0 1 {name=l4 lab=vbn}
C {lab_pin.sym} 880 170 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 60 80 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 60 330 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 100 280 0 0 {name=l8 lab=start}
