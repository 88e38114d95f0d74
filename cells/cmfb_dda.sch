v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential-difference common-mode sense: pairs on (inp, vcm) and (inn, vcm).
The vcm-side drains feed a PMOS diode whose gate, vlg, the node's loads mirror,
so the loop's dominant pole stays at the integrator node.
A steering pair like the cells' scales the sensed current by beta, so the loads follow the code
without a common-mode error.} -40 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=vcn}
C {ipin.sym} -300 -105 0 0 {name=p9 lab=vtune}
C {ipin.sym} -300 -90 0 0 {name=p10 lab=vcp}
C {opin.sym} -300 -60 0 0 {name=p8 lab=vlg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MQ W=20 L=1.5 nf=8 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode, beta x 10 uA: two thirds of the k = 1 load, in the loads' 2.5 um fingers. No cascode: the lvt Vsg at fast leaves no room for one, and its larger vsd costs the mirror about 1 %, which the loop takes out} 330 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=vlg}
C {lab_pin.sym} 320 -300 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -270 0 0 {name=l4 lab=vlg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MA1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair A} 130 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 120 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 30 0 0 {name=l12 lab=sa1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MA2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=q0}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=sa2}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RA W=1 L=220 model=res_high_po spiceprefix=X mult=1}
T {60 k: linear over +-100 mV per pair, and it slows the loop to keep its margin at fast} 230 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 70 0 0 {name=l17 lab=sa1}
C {lab_pin.sym} 200 130 0 0 {name=l18 lab=sa2}
C {lab_pin.sym} 180 100 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MTA1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA, the 4/2 unit: the diode's gm keeps the load-gate pole well above the loop's crossover} 130 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l20 lab=sa1}
C {lab_pin.sym} 80 200 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 120 200 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MTA2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l24 lab=sa2}
C {lab_pin.sym} 280 200 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MB2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair B} 530 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l28 lab=q0}
C {lab_pin.sym} 480 0 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 520 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=sb2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MB1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 720 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=l35 lab=sb1}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RB W=1 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l36 lab=sb2}
C {lab_pin.sym} 600 130 0 0 {name=l37 lab=sb1}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MTB2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l39 lab=sb2}
C {lab_pin.sym} 480 200 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 520 200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 520 230 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MTB1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l43 lab=sb1}
C {lab_pin.sym} 680 200 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 720 200 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 720 230 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=MS1 W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {steering copy, passes beta; at the cells' steering density so q0 sits at their dp} 530 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -180 0 0 {name=l47 lab=vlg}
C {lab_pin.sym} 480 -150 0 0 {name=l48 lab=vcn}
C {lab_pin.sym} 520 -150 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 520 -120 0 0 {name=l50 lab=q0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -150 0 0 {name=MS2 W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l52 lab=vtune}
C {lab_pin.sym} 720 -150 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 720 -120 0 0 {name=l54 lab=q0}
T {estimated wiring} 800 100 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l55 lab=q0}
C {lab_pin.sym} 800 230 0 0 {name=l56 lab=VSS}
C {capa.sym} 900 200 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 900 170 0 0 {name=l57 lab=vlg}
C {lab_pin.sym} 900 230 0 0 {name=l58 lab=VSS}
