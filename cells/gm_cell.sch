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
inp drives the outn path, so current flows into outp for inp > inn.} -40 -460 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=vbn}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=vcn}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=vcc}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=vtune}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=vcp}
C {ipin.sym} -300 -70 0 0 {name=p12 lab=vlg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MLp W='max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {load, up to 0.85 x 15 uA x k; L=1.5 for its ro, at W/L 20 so the vdsat stays low hot} 130 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=vlg}
C {lab_pin.sym} 120 -300 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -270 0 0 {name=l4 lab=lp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=MCp W='max(1,60*k)' L='1.5*max(1,60*k)/(60*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,60*k)*0.29' as='max(1,60*k)*0.29' pd='2*(max(1,60*k)+0.29)' ps='2*(max(1,60*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {load cascode, twice the load width for a low vdsat; L=1.5 with the load for output resistance} 130 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=lp}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 120 -200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -170 0 0 {name=l8 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M5p W='max(1,30*k)' L='0.75*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode over the steering point: the twin holds dp at 1/gm; L=0.75, longer adds excess phase at cp} 130 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 120 -100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -70 0 0 {name=l12 lab=cp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M3p W='max(1,30*k)' L='0.5*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {steering, passes beta; wide, so the split stays near weak inversion with a low vdsat} 130 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=cp}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 120 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 30 0 0 {name=l16 lab=dp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M4p W='max(1,30*k)' L='0.5*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twin, dumps 1 - beta to VDD} 330 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=vtune}
C {lab_pin.sym} 320 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l20 lab=dp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M2 W='max(1,12*k)' L='0.5*max(1,12*k)/(12*k)' nf='max(1,floor(4*k+0.5))' mult=1 ad='max(1,12*k)*0.29' as='max(1,12*k)*0.29' pd='2*(max(1,12*k)+0.29)' ps='2*(max(1,12*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, gm/Id near 20 at tt: a low Vgs leaves the tail saturated at fast, and gm Rs/2 near 1 gives Gm_core near 60 uS} 130 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 120 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 130 0 0 {name=l24 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MT2 W='2*max(1,floor(6*k+0.5))' L='4*max(1,floor(6*k+0.5))/(12*k)' nf='max(1,floor(6*k+0.5))' mult=1 ad='2*max(1,floor(6*k+0.5))*0.29' as='2*max(1,floor(6*k+0.5))*0.29' pd='2*(2*max(1,floor(6*k+0.5))+0.29)' ps='2*(2*max(1,floor(6*k+0.5))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 15 uA x k, W/L 6k at vbn; exact 2 um fingers with L taking up the fraction, because a finger's width sets its current} 130 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 120 200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 230 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 150 0 0 {name=Rs W=rsw L='44*rsk/k*rsw/2' model=res_high_po spiceprefix=X mult=1}
T {Rs, gm Rs/2 near 1 at tt; 2 um wide for matching, rsw narrows it for the c5 cell} 480 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 120 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 450 180 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 430 150 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MLn W='max(1,30*k)' L='1.5*max(1,30*k)/(30*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l33 lab=vlg}
C {lab_pin.sym} 720 -300 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -270 0 0 {name=l35 lab=ln}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MCn W='max(1,60*k)' L='1.5*max(1,60*k)/(60*k)' nf='max(1,floor(12*k+0.5))' mult=1 ad='max(1,60*k)*0.29' as='max(1,60*k)*0.29' pd='2*(max(1,60*k)+0.29)' ps='2*(max(1,60*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l36 lab=ln}
C {lab_pin.sym} 680 -200 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 720 -200 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 720 -170 0 0 {name=l39 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=M5n W='max(1,30*k)' L='0.75*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l40 lab=outn}
C {lab_pin.sym} 680 -100 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 720 -100 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 720 -70 0 0 {name=l43 lab=cn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M3n W='max(1,30*k)' L='0.5*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l44 lab=cn}
C {lab_pin.sym} 680 0 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 720 0 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=l47 lab=dn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4n W='max(1,30*k)' L='0.5*max(1,30*k)/(30*k)' nf='max(1,floor(3*k+0.5))' mult=1 ad='max(1,30*k)*0.29' as='max(1,30*k)*0.29' pd='2*(max(1,30*k)+0.29)' ps='2*(max(1,30*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l49 lab=vtune}
C {lab_pin.sym} 920 0 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l51 lab=dn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M1 W='max(1,12*k)' L='0.5*max(1,12*k)/(12*k)' nf='max(1,floor(4*k+0.5))' mult=1 ad='max(1,12*k)*0.29' as='max(1,12*k)*0.29' pd='2*(max(1,12*k)+0.29)' ps='2*(max(1,12*k)+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l52 lab=dn}
C {lab_pin.sym} 680 100 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 720 100 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 720 130 0 0 {name=l55 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MT1 W='2*max(1,floor(6*k+0.5))' L='4*max(1,floor(6*k+0.5))/(12*k)' nf='max(1,floor(6*k+0.5))' mult=1 ad='2*max(1,floor(6*k+0.5))*0.29' as='2*max(1,floor(6*k+0.5))*0.29' pd='2*(2*max(1,floor(6*k+0.5))+0.29)' ps='2*(2*max(1,floor(6*k+0.5))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l56 lab=sp}
C {lab_pin.sym} 680 200 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 720 200 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 720 230 0 0 {name=l59 lab=VSS}
T {estimated wiring: Rs runs about 50 um between the sources, the rest are short} 1000 120 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l60 lab=sp}
C {lab_pin.sym} 1000 230 0 0 {name=l61 lab=VSS}
C {capa.sym} 1100 200 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 1100 230 0 0 {name=l63 lab=VSS}
C {capa.sym} 1200 200 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l64 lab=dp}
C {lab_pin.sym} 1200 230 0 0 {name=l65 lab=VSS}
C {capa.sym} 1300 200 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 1300 230 0 0 {name=l67 lab=VSS}
C {capa.sym} 1400 200 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l68 lab=cp}
C {lab_pin.sym} 1400 230 0 0 {name=l69 lab=VSS}
C {capa.sym} 1500 200 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 1500 230 0 0 {name=l71 lab=VSS}
