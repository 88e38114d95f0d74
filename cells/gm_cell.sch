v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Degenerated NMOS-lvt pair, steering pair and NMOS cascode per side, cascoded PMOS loads.
Fingers keep near-unit widths as k scales, because narrow devices mirror badly.
k scales every width and tail current and divides Rs. Below 1 um a device keeps W/L by
growing L (the c5 cell, k = 0.024), and rsw narrows Rs there so its capacitance to VSS stays small.
inp drives the outn path, so current flows into outp for inp > inn.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 60 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 1030 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 750 0 0 {name=p3 lab=inp}
C {ipin.sym} 60 700 0 0 {name=p4 lab=inn}
C {iopin.sym} 1080 170 0 0 {name=p5 lab=outp}
C {iopin.sym} 1080 210 0 0 {name=p6 lab=outn}
C {ipin.sym} 60 930 0 0 {name=p7 lab=vbn}
C {ipin.sym} 60 420 0 0 {name=p8 lab=vcn}
C {ipin.sym} 60 280 0 0 {name=p9 lab=vcc}
C {ipin.sym} 60 560 0 0 {name=p10 lab=vtune}
C {ipin.sym} 60 140 0 0 {name=p11 lab=vcp}
C {ipin.sym} 60 0 0 0 {name=p12 lab=vlg}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 0 0 0 {name=MLp W='max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {load, up to 0.85 x 15 uA x k; L=1.5 for its ro, at
W/L 20 so the vdsat stays low hot} 231 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 140 0 0 {name=MCp W='max(1,60*k)' L='1.5*max(1,60*k)/(60*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,60*k)*0.29' as='max(1,60*k)*0.29' pd='2*(max(1,60*k)+0.29)' ps='2*(max(1,60*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {load cascode, twice the load width for a low
vdsat; L=1.5 with the load for output resistance} 231 168 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 280 0 0 {name=M5p W='max(1,30*k)' L='0.75*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {cascode over the steering point: the twin holds dp
at 1/gm; L=0.75, longer adds excess phase at cp} 231 308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 420 0 0 {name=M3p W='3*max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(9*k+0.5))' mult=1 ad='3*max(1,30*k)*0.29' as='3*max(1,30*k)*0.29' pd='2*(3*max(1,30*k)+0.29)' ps='2*(3*max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {steering, passes beta; wide, so the split stays
near weak inversion with a low vdsat. L=1.5 at the
same density (135 um2 at k = 1): the pair's offset
moves beta most at low beta, which bends the trim
law and every coefficient with the code} 231 448 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 515 560 0 1 {name=M4p W='3*max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(9*k+0.5))' mult=1 ad='3*max(1,30*k)*0.29' as='3*max(1,30*k)*0.29' pd='2*(3*max(1,30*k)+0.29)' ps='2*(3*max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {twin, dumps 1 - beta to VDD} 309 588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 700 0 0 {name=M2 W='max(1,12*k)' L='0.5*max(1,12*k)/(12*k)' nf='max(1,floor(4*k+0.5))' mult=1 ad='max(1,12*k)*0.29' as='max(1,12*k)*0.29' pd='2*(max(1,12*k)+0.29)' ps='2*(max(1,12*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
T {input, gm/Id near 20 at tt: a low Vgs leaves the
tail saturated at fast, and gm Rs/2 near 1 gives
Gm_core near 60 uS} 231 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 930 0 0 {name=MT2 W='4*max(1,floor(6*k+0.5))' L='4*max(1,floor(6*k+0.5))/(12*k)' nf='max(1,floor(6*k+0.5))' mult=1 ad='4*max(1,floor(6*k+0.5))*0.29' as='4*max(1,floor(6*k+0.5))*0.29' pd='2*(4*max(1,floor(6*k+0.5))+0.29)' ps='2*(4*max(1,floor(6*k+0.5))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 200 1000 0 0 {name=MB2 W='4*max(1,floor(6*k+0.5))' L='4*max(1,floor(6*k+0.5))/(12*k)' nf='max(1,floor(6*k+0.5))' mult=1 ad='4*max(1,floor(6*k+0.5))*0.29' as='4*max(1,floor(6*k+0.5))*0.29' pd='2*(4*max(1,floor(6*k+0.5))+0.29)' ps='2*(4*max(1,floor(6*k+0.5))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
T {tail, 15 uA x k at vbn: each finger a stack of two
4 um devices, as one 2 um finger of twice L but with the
bias device's threshold. Its high output resistance
keeps a cell from feeding the common mode it reads into
the node it drives. Exact fingers with L taking up the
fraction, because a finger's width sets its current} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 815 0 0 {name=Cl1 model=cap_mim_m3_1 W='sqrt(200*k/rsk)-0.15' L='sqrt(200*k/rsk)-0.15' MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 815 2 0 {name=Cl2 model=cap_mim_m3_1 W='sqrt(200*k/rsk)-0.15' L='sqrt(200*k/rsk)-0.15' MF=1 spiceprefix=X}
T {phase lead across Rs, 0.8 pF x k/rsk: its zero
cancels the steering pair's gate capacitance at
dp, which otherwise peaks the passband. Two halves
crossed, so sp and sn carry one bottom plate each} 620 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 575 815 0 0 {name=Rs W=rsw L='44*rsk/k*rsw/2' model=res_high_po spiceprefix=X mult=1}
T {Rs, gm Rs/2 near 1 at tt; 2 um wide for
matching, rsw narrows it for the c5 cell} 595 853 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 950 0 0 1 {name=MLn W='max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 950 140 0 1 {name=MCn W='max(1,60*k)' L='1.5*max(1,60*k)/(60*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,60*k)*0.29' as='max(1,60*k)*0.29' pd='2*(max(1,60*k)+0.29)' ps='2*(max(1,60*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 950 280 0 1 {name=M5n W='max(1,30*k)' L='0.75*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 950 420 0 1 {name=M3n W='3*max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(9*k+0.5))' mult=1 ad='3*max(1,30*k)*0.29' as='3*max(1,30*k)*0.29' pd='2*(3*max(1,30*k)+0.29)' ps='2*(3*max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 635 560 0 0 {name=M4n W='3*max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(9*k+0.5))' mult=1 ad='3*max(1,30*k)*0.29' as='3*max(1,30*k)*0.29' pd='2*(3*max(1,30*k)+0.29)' ps='2*(3*max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 950 700 0 1 {name=M1 W='max(1,12*k)' L='0.5*max(1,12*k)/(12*k)' nf='max(1,floor(4*k+0.5))' mult=1 ad='max(1,12*k)*0.29' as='max(1,12*k)*0.29' pd='2*(max(1,12*k)+0.29)' ps='2*(max(1,12*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 950 930 0 1 {name=MT1 W='4*max(1,floor(6*k+0.5))' L='4*max(1,floor(6*k+0.5))/(12*k)' nf='max(1,floor(6*k+0.5))' mult=1 ad='4*max(1,floor(6*k+0.5))*0.29' as='4*max(1,floor(6*k+0.5))*0.29' pd='2*(4*max(1,floor(6*k+0.5))+0.29)' ps='2*(4*max(1,floor(6*k+0.5))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 950 1000 0 1 {name=MB1 W='4*max(1,floor(6*k+0.5))' L='4*max(1,floor(6*k+0.5))/(12*k)' nf='max(1,floor(6*k+0.5))' mult=1 ad='4*max(1,floor(6*k+0.5))*0.29' as='4*max(1,floor(6*k+0.5))*0.29' pd='2*(4*max(1,floor(6*k+0.5))+0.29)' ps='2*(4*max(1,floor(6*k+0.5))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {capa.sym} 320 1150 0 0 {name=Cw1 value=10f m=1}
T {estimated wiring: Rs runs about 50 um between the sources, the rest are short} 300 1070 0 0 0.2 0.2 {}
C {capa.sym} 430 1150 0 0 {name=Cw2 value=10f m=1}
C {capa.sym} 540 1150 0 0 {name=Cw3 value=5f m=1}
C {capa.sym} 650 1150 0 0 {name=Cw4 value=5f m=1}
C {capa.sym} 760 1150 0 0 {name=Cw5 value=5f m=1}
C {capa.sym} 870 1150 0 0 {name=Cw6 value=5f m=1}
N 60 0 180 0 {lab=vlg}
N 60 140 180 140 {lab=vcp}
N 60 280 180 280 {lab=vcc}
N 60 420 180 420 {lab=vcn}
N 60 700 180 700 {lab=inn}
N 60 930 180 930 {lab=vbn}
N 160 930 160 1000 {lab=vbn}
N 160 1000 180 1000 {lab=vbn}
N 220 30 220 110 {lab=lp}
N 220 170 220 250 {lab=outp}
N 220 310 220 390 {lab=cp}
N 220 450 220 670 {lab=dp}
N 220 730 220 900 {lab=sn}
N 220 -80 220 -30 {lab=VDD}
N 220 960 220 970 {lab=tn}
N 930 30 930 110 {lab=ln}
N 930 170 930 250 {lab=outn}
N 930 310 930 390 {lab=cn}
N 930 450 930 670 {lab=dn}
N 930 730 930 900 {lab=sp}
N 930 -80 930 -30 {lab=VDD}
N 930 960 930 970 {lab=tp}
N 60 -80 930 -80 {lab=VDD}
N 60 1030 930 1030 {lab=VSS}
N 930 210 1080 210 {lab=outn}
N 220 210 280 210 {lab=outp}
N 495 590 495 615 {lab=dp}
N 495 615 220 615 {lab=dp}
N 655 590 655 615 {lab=dn}
N 655 615 930 615 {lab=dn}
N 495 530 495 510 {lab=VDD}
N 655 530 655 510 {lab=VDD}
N 535 560 615 560 {lab=vtune}
N 575 560 575 600 {lab=vtune}
N 220 785 575 785 {lab=sn}
N 575 845 800 845 {lab=sp}
N 800 845 860 845 {lab=sp}
N 860 845 930 845 {lab=sp}
N 575 785 800 785 {lab=sn}
N 800 785 860 785 {lab=sn}
N 320 1120 320 1100 {lab=sp}
N 320 1180 320 1200 {lab=VSS}
N 430 1120 430 1100 {lab=sn}
N 430 1180 430 1200 {lab=VSS}
N 540 1120 540 1100 {lab=dp}
N 540 1180 540 1200 {lab=VSS}
N 650 1120 650 1100 {lab=dn}
N 650 1180 650 1200 {lab=VSS}
N 760 1120 760 1100 {lab=cp}
N 760 1180 760 1200 {lab=VSS}
N 870 1120 870 1100 {lab=cn}
N 870 1180 870 1200 {lab=VSS}
N 280 1200 870 1200 {lab=VSS}
C {lab_pin.sym} 970 0 0 1 {name=l1 lab=vlg}
C {lab_pin.sym} 970 140 0 1 {name=l2 lab=vcp}
C {lab_pin.sym} 970 280 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 970 420 0 1 {name=l4 lab=vcn}
C {lab_pin.sym} 970 700 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 970 930 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 970 1000 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 220 965 0 0 {name=l28 lab=tn}
C {lab_pin.sym} 930 965 0 1 {name=l29 lab=tp}
C {lab_pin.sym} 220 70 0 0 {name=l7 lab=lp}
C {lab_pin.sym} 220 350 0 0 {name=l8 lab=cp}
C {lab_pin.sym} 220 815 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 930 70 0 1 {name=l10 lab=ln}
C {lab_pin.sym} 930 350 0 1 {name=l11 lab=cn}
C {lab_pin.sym} 930 815 0 1 {name=l12 lab=sp}
C {lab_pin.sym} 280 210 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 220 532.5 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 930 532.5 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 495 510 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 655 510 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 575 600 0 1 {name=l18 lab=vtune}
C {lab_pin.sym} 555 815 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l20 lab=sp}
C {lab_pin.sym} 430 1100 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 540 1100 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 650 1100 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 760 1100 0 0 {name=l24 lab=cp}
C {lab_pin.sym} 870 1100 0 0 {name=l25 lab=cn}
C {lab_pin.sym} 280 1200 0 0 {name=l26 lab=VSS}
