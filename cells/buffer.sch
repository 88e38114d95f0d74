v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source followers} -40 -120 0 0 0.3 0.3 {}
T {lvt W=20 L=0.5: gm near 0.6 mS puts the 2 pF pole near 60 MHz,} -40 -80 0 0 0.2 0.2 {}
T {and the low Vgs keeps the output near 0.3 V with the sink saturated} -40 -60 0 0 0.2 0.2 {}
T {sinks} -40 240 0 0 0.3 0.3 {}
T {W=30 L=2 from the W=4 unit, about 40 uA per side} -40 280 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p5 lab=inn}
C {opin.sym} -300 80 0 0 {name=p6 lab=outp}
C {opin.sym} -300 120 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFP L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MFN L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MSP L=2 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MSN L=2 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 280 160 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 320 190 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 160 0 0 {name=l16 lab=VSS}
