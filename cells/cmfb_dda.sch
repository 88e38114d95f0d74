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
without a common-mode error.} 0 -130 0 0 0.3 0.3 {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 760 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 440 0 0 {name=p3 lab=inp}
C {ipin.sym} 60 490 0 0 {name=p4 lab=inn}
C {ipin.sym} 60 540 0 0 {name=p5 lab=vcm}
C {ipin.sym} 60 660 0 0 {name=p6 lab=vbn}
C {ipin.sym} 60 230 0 0 {name=p7 lab=vcn}
C {ipin.sym} 1160 230 0 1 {name=p9 lab=vtune}
C {ipin.sym} 1160 290 0 1 {name=p10 lab=vcc}
C {opin.sym} 1160 115 0 0 {name=p8 lab=vlg}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 520 70 0 0 {name=MQ W=14.8 L=1.5 nf=8 mult=1 ad=4.29 as=4.29 pd=31.18 ps=31.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {diode, beta x 10 uA, about half the k = 1 load's width: with
the stacked tails this puts the slow nodes near vcm, where the
input cell has the least room at incm 0.95 V and vcm 0.85 V.
No cascode: the lvt Vsg at fast leaves no room for one} 670 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 440 0 0 {name=MA1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {sense pair A} 231 468 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 440 0 1 {name=MA2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/res_high_po.sym} 330 545 0 0 {name=RA W=1 L=220 model=res_high_po spiceprefix=X mult=1}
T {60 k: linear over +-100 mV per pair,
and it slows the loop to keep its
margin at fast} 345 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 660 0 0 {name=MTA1 W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 200 730 0 0 {name=MTA1L W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {5 uA, the 4/2 unit built as the cells' tails are, two 4 um
fingers stacked on two, so the sense tails track the cells'
tails over the corners} 240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 560 660 0 1 {name=MTA2 W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 560 730 0 1 {name=MTA2L W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 440 0 0 {name=MB2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {sense pair B} 731 468 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1060 440 0 1 {name=MB1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/res_high_po.sym} 850 545 0 0 {name=RB W=1 L=220 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 700 660 0 0 {name=MTB2 W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 700 730 0 0 {name=MTB2L W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 660 0 1 {name=MTB1 W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 730 0 1 {name=MTB1L W=8 L=2 nf=2 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 520 160 0 0 {name=MK W=20 L=0.75 nf=2 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {output cascode copy on vcc, in the cells' 10 um M5
fingers, so MS1 sees the drain voltage of the cells'
M3. Without it MS1 passes more of q0 than M3 does, and
the nodes sit up to 70 mV higher at code 0 than at 31} 140 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 160 0 0 {name=l50 lab=vcc}
C {lab_wire.sym} 540 195 0 0 {name=l51 lab=qs}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 520 230 0 0 {name=MS1 W=30 L=0.75 nf=2 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {steering copy, passes beta; at the cells'
density (W/L 40, 10 uA) but L=0.75: at their L=1.5
it costs up to 9 deg at fast through q0, and at
L=0.5 q0 leaves the sense pairs 48 mV at slow} 270 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 740 230 0 1 {name=MS2 W=30 L=0.75 nf=2 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {capa.sym} 820 880 0 0 {name=Cw1 value=5f m=1}
T {estimated wiring} 800 810 0 0 0.2 0.2 {}
C {capa.sym} 930 880 0 0 {name=Cw2 value=10f m=1}
N 60 0 540 0 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 60 760 1040 760 {lab=VSS}
N 220 690 220 700 {lab=ta1}
C {lab_pin.sym} 220 695 0 1 {name=l40 lab=ta1}
N 540 690 540 700 {lab=ta2}
C {lab_pin.sym} 540 695 0 0 {name=l42 lab=ta2}
N 720 690 720 700 {lab=tb2}
C {lab_pin.sym} 720 695 0 1 {name=l44 lab=tb2}
N 1040 690 1040 700 {lab=tb1}
C {lab_pin.sym} 1040 695 0 0 {name=l46 lab=tb1}
N 540 100 540 130 {lab=vlg}
N 540 190 540 200 {lab=qs}
N 500 70 500 130 {lab=vlg}
N 500 130 540 130 {lab=vlg}
N 540 115 1160 115 {lab=vlg}
N 60 230 500 230 {lab=vcn}
N 760 230 1160 230 {lab=vtune}
N 720 200 720 180 {lab=VDD}
N 540 260 540 410 {lab=q0}
N 720 260 720 410 {lab=q0}
N 540 330 720 330 {lab=q0}
N 60 440 180 440 {lab=inp}
N 580 440 680 440 {lab=vcm}
N 220 410 220 390 {lab=VDD}
N 1040 410 1040 390 {lab=VDD}
N 220 470 220 630 {lab=sa1}
N 220 515 330 515 {lab=sa1}
N 540 470 540 630 {lab=sa2}
N 540 575 330 575 {lab=sa2}
N 720 470 720 630 {lab=sb2}
N 720 515 850 515 {lab=sb2}
N 1040 470 1040 630 {lab=sb1}
N 1040 575 850 575 {lab=sb1}
N 60 660 180 660 {lab=vbn}
N 580 660 680 660 {lab=vbn}
N 820 850 820 830 {lab=q0}
N 820 910 820 930 {lab=VSS}
N 930 850 930 830 {lab=vlg}
N 930 910 930 930 {lab=VSS}
N 780 930 930 930 {lab=VSS}
C {lab_pin.sym} 720 180 0 1 {name=l1 lab=VDD}
C {lab_wire.sym} 630 330 0 0 {name=l2 lab=q0}
C {lab_pin.sym} 1080 440 0 1 {name=l3 lab=inn}
C {lab_wire.sym} 630 440 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} 220 390 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1040 390 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 582.5 0 0 {name=l7 lab=sa1}
C {lab_pin.sym} 540 602.5 0 1 {name=l8 lab=sa2}
C {lab_pin.sym} 720 582.5 0 0 {name=l9 lab=sb2}
C {lab_pin.sym} 1040 602.5 0 1 {name=l10 lab=sb1}
C {lab_pin.sym} 310 545 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 830 545 0 0 {name=l12 lab=VSS}
C {lab_wire.sym} 630 660 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1080 660 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} 820 830 0 0 {name=l15 lab=q0}
C {lab_pin.sym} 930 830 0 0 {name=l16 lab=vlg}
C {lab_pin.sym} 780 930 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 180 730 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 580 730 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 680 730 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1080 730 0 1 {name=l47 lab=vbn}
