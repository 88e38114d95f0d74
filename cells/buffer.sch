v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 420 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 320 0 0 {name=p3 lab=vbn}
C {ipin.sym} 60 100 0 0 {name=p4 lab=inp}
C {ipin.sym} 60 150 0 0 {name=p5 lab=inn}
C {opin.sym} 760 170 0 0 {name=p6 lab=outp}
C {opin.sym} 760 210 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 100 0 0 {name=MFP L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {source followers} 240 130 0 0 0.3 0.3 {}
T {lvt W=20 L=0.5: gm near 0.6 mS puts the 2 pF pole near 60 MHz,} 240 152 0 0 0.2 0.2 {}
T {and the low Vgs keeps the output near 0.3 V with the sink saturated} 240 167 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 620 100 0 1 {name=MFN L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 200 320 0 0 {name=MSP L=2 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {sinks} 240 350 0 0 0.3 0.3 {}
T {W=30 L=2 from the W=4 unit, about 40 uA per side} 240 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 620 320 0 1 {name=MSN L=2 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
N 60 0 600 0 {lab=VDD}
N 60 420 600 420 {lab=VSS}
N 220 70 220 0 {lab=VDD}
N 600 70 600 0 {lab=VDD}
N 220 350 220 420 {lab=VSS}
N 600 350 600 420 {lab=VSS}
N 60 100 180 100 {lab=inp}
N 60 320 180 320 {lab=vbn}
N 220 130 220 290 {lab=outp}
N 600 130 600 290 {lab=outn}
N 220 250 270 250 {lab=outp}
N 600 210 760 210 {lab=outn}
C {lab_pin.sym} 640 100 0 1 {name=l1 lab=inn}
C {lab_pin.sym} 640 320 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 270 250 0 1 {name=l3 lab=outp}
