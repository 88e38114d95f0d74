v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed 92 LSB per branch} 160 -150 0 0 0.3 0.3 {}
T {binary bits 1 2 4 8 16 LSB} 640 -150 0 0 0.3 0.3 {}
T {A group of n units is a pair of unit-size devices with mult=n. The kit bins its models by drawn width,
so one device of n unit widths carries about a quarter less per unit than the unit itself. Its mismatch
term scales with 1/sqrt(W L mult), which gives the group the statistics of n separate units.} 640 -115 0 0 0.2 0.2 {}
T {switch drive} 640 460 0 0 0.3 0.3 {}
T {weak pulls (code 16 when the pins float)} 20 440 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 1180 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 100 0 0 {name=p3 lab=vbp}
C {ipin.sym} 0 230 0 0 {name=p4 lab=vbpc}
C {ipin.sym} 0 515 0 0 {name=p5 lab=trim0}
C {ipin.sym} 0 635 0 0 {name=p6 lab=trim1}
C {ipin.sym} 0 755 0 0 {name=p7 lab=trim2}
C {ipin.sym} 0 875 0 0 {name=p8 lab=trim3}
C {ipin.sym} 0 1125 0 0 {name=p9 lab=trim4}
C {opin.sym} 2340 430 0 0 {name=p10 lab=iN}
C {opin.sym} 2340 470 0 0 {name=p11 lab=iD}
C {sky130_fd_pr/pfet3_01v8.sym} 200 40 0 0 {name=MSN L=20 W=5 nf=1 mult=92 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 200 130 0 0 {name=MSNb L=20 W=5 nf=1 mult=92 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 230 0 0 {name=MCN L=1 W=1 nf=1 mult=92 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 440 40 0 0 {name=MSD L=20 W=5 nf=1 mult=92 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 440 130 0 0 {name=MSDb L=20 W=5 nf=1 mult=92 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 440 230 0 0 {name=MCD L=1 W=1 nf=1 mult=92 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 680 40 0 0 {name=MS0 L=20 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 680 130 0 0 {name=MS0b L=20 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
T {unit source: two W=5 L=20 in series (W/L 1/8) on the vbp
diode's W/L of 1.75 give 0.3 uA. The pair doubles L past the kit's
20 um, so at twice the area it runs at 1.4 times the overdrive,
and the unit's sigma falls from 0.60 to 0.32 %} 1180 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 230 0 0 {name=MC0 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {lvt unit cascodes W=1 L=1 leave the units about 0.3 V of Vsd} 1180 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 380 0 0 {name=MN0 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
T {lvt switches, because the pins sit at 0.4..0.9 V} 1180 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 820 380 0 0 {name=MD0 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 40 0 0 {name=MS1 L=20 W=5 nf=1 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 130 0 0 {name=MS1b L=20 W=5 nf=1 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 230 0 0 {name=MC1 L=1 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 380 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1140 380 0 0 {name=MD1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 40 0 0 {name=MS2 L=20 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 130 0 0 {name=MS2b L=20 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 230 0 0 {name=MC2 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 380 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 380 0 0 {name=MD2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 40 0 0 {name=MS3 L=20 W=5 nf=1 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 130 0 0 {name=MS3b L=20 W=5 nf=1 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1640 230 0 0 {name=MC3 L=1 W=1 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1640 380 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1780 380 0 0 {name=MD3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 40 0 0 {name=MS4 L=20 W=5 nf=1 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 130 0 0 {name=MS4b L=20 W=5 nf=1 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 230 0 0 {name=MC4 L=1 W=1 nf=1 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 380 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2100 380 0 0 {name=MD4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 680 600 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 680 740 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 820 600 0 0 {name=MBP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 820 740 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 600 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 740 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 600 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 740 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 600 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 740 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 600 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 740 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 600 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 740 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 600 0 0 {name=MBP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 740 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 600 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 740 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 600 0 0 {name=MBP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 740 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 480 640 0 0 {name=MPB L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
T {about 0.2 uA each, mirrored from vbp} 20 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 480 800 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 320 560 0 1 {name=MP0 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 320 680 0 1 {name=MP1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 320 800 0 1 {name=MP2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 320 920 0 1 {name=MP3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 320 1080 0 1 {name=MP4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
N 0 100 180 100 {lab=vbp}
N 180 40 180 100 {lab=vbp}
N 180 100 180 130 {lab=vbp}
N 0 230 180 230 {lab=vbpc}
N 220 10 220 0 {lab=VDD}
N 220 70 220 100 {lab=fixed_nm}
N 220 160 220 200 {lab=fixed_n}
N 220 260 220 290 {lab=iN}
N 460 10 460 0 {lab=VDD}
N 460 70 460 100 {lab=fixed_dm}
N 460 160 460 200 {lab=fixed_d}
N 460 260 460 290 {lab=iD}
N 700 10 700 0 {lab=VDD}
N 700 70 700 100 {lab=unit0m}
N 700 160 700 200 {lab=unit0}
N 700 260 700 350 {lab=bit0}
N 700 315 840 315 {lab=bit0}
N 840 315 840 350 {lab=bit0}
N 800 380 800 430 {lab=buf0}
N 700 410 700 430 {lab=iN}
N 840 410 840 430 {lab=iD}
N 1020 10 1020 0 {lab=VDD}
N 1020 70 1020 100 {lab=unit1m}
N 1020 160 1020 200 {lab=unit1}
N 1020 260 1020 350 {lab=bit1}
N 1020 315 1160 315 {lab=bit1}
N 1160 315 1160 350 {lab=bit1}
N 1120 380 1120 430 {lab=buf1}
N 1020 410 1020 430 {lab=iN}
N 1160 410 1160 430 {lab=iD}
N 1340 10 1340 0 {lab=VDD}
N 1340 70 1340 100 {lab=unit2m}
N 1340 160 1340 200 {lab=unit2}
N 1340 260 1340 350 {lab=bit2}
N 1340 315 1480 315 {lab=bit2}
N 1480 315 1480 350 {lab=bit2}
N 1440 380 1440 430 {lab=buf2}
N 1340 410 1340 430 {lab=iN}
N 1480 410 1480 430 {lab=iD}
N 1660 10 1660 0 {lab=VDD}
N 1660 70 1660 100 {lab=unit3m}
N 1660 160 1660 200 {lab=unit3}
N 1660 260 1660 350 {lab=bit3}
N 1660 315 1800 315 {lab=bit3}
N 1800 315 1800 350 {lab=bit3}
N 1760 380 1760 430 {lab=buf3}
N 1660 410 1660 430 {lab=iN}
N 1800 410 1800 430 {lab=iD}
N 1980 10 1980 0 {lab=VDD}
N 1980 70 1980 100 {lab=unit4m}
N 1980 160 1980 200 {lab=unit4}
N 1980 260 1980 350 {lab=bit4}
N 1980 315 2120 315 {lab=bit4}
N 2120 315 2120 350 {lab=bit4}
N 2080 380 2080 430 {lab=buf4}
N 1980 410 1980 430 {lab=iN}
N 2120 410 2120 430 {lab=iD}
N 700 520 2260 520 {lab=VDD}
N 2260 0 2260 520 {lab=VDD}
N 0 0 2260 0 {lab=VDD}
N 700 570 700 520 {lab=VDD}
N 700 770 700 1180 {lab=VSS}
N 660 600 660 740 {lab=trim0}
N 840 570 840 520 {lab=VDD}
N 840 770 840 1180 {lab=VSS}
N 800 600 800 740 {lab=inv0}
N 700 630 700 710 {lab=inv0}
N 700 670 800 670 {lab=inv0}
N 840 630 840 710 {lab=buf0}
N 1020 570 1020 520 {lab=VDD}
N 1020 770 1020 1180 {lab=VSS}
N 980 600 980 740 {lab=trim1}
N 1160 570 1160 520 {lab=VDD}
N 1160 770 1160 1180 {lab=VSS}
N 1120 600 1120 740 {lab=inv1}
N 1020 630 1020 710 {lab=inv1}
N 1020 670 1120 670 {lab=inv1}
N 1160 630 1160 710 {lab=buf1}
N 1340 570 1340 520 {lab=VDD}
N 1340 770 1340 1180 {lab=VSS}
N 1300 600 1300 740 {lab=trim2}
N 1480 570 1480 520 {lab=VDD}
N 1480 770 1480 1180 {lab=VSS}
N 1440 600 1440 740 {lab=inv2}
N 1340 630 1340 710 {lab=inv2}
N 1340 670 1440 670 {lab=inv2}
N 1480 630 1480 710 {lab=buf2}
N 1660 570 1660 520 {lab=VDD}
N 1660 770 1660 1180 {lab=VSS}
N 1620 600 1620 740 {lab=trim3}
N 1800 570 1800 520 {lab=VDD}
N 1800 770 1800 1180 {lab=VSS}
N 1760 600 1760 740 {lab=inv3}
N 1660 630 1660 710 {lab=inv3}
N 1660 670 1760 670 {lab=inv3}
N 1800 630 1800 710 {lab=buf3}
N 1980 570 1980 520 {lab=VDD}
N 1980 770 1980 1180 {lab=VSS}
N 1940 600 1940 740 {lab=trim4}
N 2120 570 2120 520 {lab=VDD}
N 2120 770 2120 1180 {lab=VSS}
N 2080 600 2080 740 {lab=inv4}
N 1980 630 1980 710 {lab=inv4}
N 1980 670 2080 670 {lab=inv4}
N 2120 630 2120 710 {lab=buf4}
N 0 515 300 515 {lab=trim0}
N 300 515 300 530 {lab=trim0}
N 300 590 300 605 {lab=VSS}
N 300 605 260 605 {lab=VSS}
N 0 635 300 635 {lab=trim1}
N 300 635 300 650 {lab=trim1}
N 300 710 300 725 {lab=VSS}
N 300 725 260 725 {lab=VSS}
N 0 755 300 755 {lab=trim2}
N 300 755 300 770 {lab=trim2}
N 300 830 300 845 {lab=VSS}
N 300 845 260 845 {lab=VSS}
N 0 875 300 875 {lab=trim3}
N 300 875 300 890 {lab=trim3}
N 300 950 300 965 {lab=VSS}
N 300 965 260 965 {lab=VSS}
N 340 560 340 680 {lab=pulldown}
N 340 680 340 800 {lab=pulldown}
N 340 800 340 920 {lab=pulldown}
N 500 610 500 590 {lab=VDD}
N 500 670 500 770 {lab=pulldown}
N 460 800 460 740 {lab=pulldown}
N 460 740 500 740 {lab=pulldown}
N 340 800 460 800 {lab=pulldown}
N 500 830 500 1180 {lab=VSS}
N 0 1125 300 1125 {lab=trim4}
N 300 1125 300 1110 {lab=trim4}
N 300 1050 300 1035 {lab=VDD}
N 300 1035 260 1035 {lab=VDD}
N 0 1180 2120 1180 {lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 420 130 0 0 {name=l1b lab=vbp}
C {lab_pin.sym} 420 230 0 0 {name=l2 lab=vbpc}
C {lab_pin.sym} 220 165 0 1 {name=l3 lab=fixed_n}
C {lab_pin.sym} 220 290 0 1 {name=l4 lab=iN}
C {lab_pin.sym} 460 165 0 1 {name=l5 lab=fixed_d}
C {lab_pin.sym} 460 290 0 1 {name=l6 lab=iD}
C {lab_pin.sym} 660 40 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 660 130 0 0 {name=l7b lab=vbp}
C {lab_pin.sym} 660 230 0 0 {name=l8 lab=vbpc}
C {lab_pin.sym} 700 165 0 1 {name=l9 lab=unit0}
C {lab_pin.sym} 700 285 0 1 {name=l10 lab=bit0}
C {lab_pin.sym} 660 380 0 0 {name=l11 lab=inv0}
C {lab_pin.sym} 800 430 0 0 {name=l12 lab=buf0}
C {lab_pin.sym} 700 430 0 1 {name=l13 lab=iN}
C {lab_pin.sym} 840 430 0 1 {name=l14 lab=iD}
C {lab_pin.sym} 980 40 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 980 130 0 0 {name=l15b lab=vbp}
C {lab_pin.sym} 980 230 0 0 {name=l16 lab=vbpc}
C {lab_pin.sym} 1020 165 0 1 {name=l17 lab=unit1}
C {lab_pin.sym} 1020 285 0 1 {name=l18 lab=bit1}
C {lab_pin.sym} 980 380 0 0 {name=l19 lab=inv1}
C {lab_pin.sym} 1120 430 0 0 {name=l20 lab=buf1}
C {lab_pin.sym} 1020 430 0 1 {name=l21 lab=iN}
C {lab_pin.sym} 1160 430 0 1 {name=l22 lab=iD}
C {lab_pin.sym} 1300 40 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1300 130 0 0 {name=l23b lab=vbp}
C {lab_pin.sym} 1300 230 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 1340 165 0 1 {name=l25 lab=unit2}
C {lab_pin.sym} 1340 285 0 1 {name=l26 lab=bit2}
C {lab_pin.sym} 1300 380 0 0 {name=l27 lab=inv2}
C {lab_pin.sym} 1440 430 0 0 {name=l28 lab=buf2}
C {lab_pin.sym} 1340 430 0 1 {name=l29 lab=iN}
C {lab_pin.sym} 1480 430 0 1 {name=l30 lab=iD}
C {lab_pin.sym} 1620 40 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1620 130 0 0 {name=l31b lab=vbp}
C {lab_pin.sym} 1620 230 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} 1660 165 0 1 {name=l33 lab=unit3}
C {lab_pin.sym} 1660 285 0 1 {name=l34 lab=bit3}
C {lab_pin.sym} 1620 380 0 0 {name=l35 lab=inv3}
C {lab_pin.sym} 1760 430 0 0 {name=l36 lab=buf3}
C {lab_pin.sym} 1660 430 0 1 {name=l37 lab=iN}
C {lab_pin.sym} 1800 430 0 1 {name=l38 lab=iD}
C {lab_pin.sym} 1940 40 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1940 130 0 0 {name=l39b lab=vbp}
C {lab_pin.sym} 1940 230 0 0 {name=l40 lab=vbpc}
C {lab_pin.sym} 1980 165 0 1 {name=l41 lab=unit4}
C {lab_pin.sym} 1980 285 0 1 {name=l42 lab=bit4}
C {lab_pin.sym} 1940 380 0 0 {name=l43 lab=inv4}
C {lab_pin.sym} 2080 430 0 0 {name=l44 lab=buf4}
C {lab_pin.sym} 1980 430 0 1 {name=l45 lab=iN}
C {lab_pin.sym} 2120 430 0 1 {name=l46 lab=iD}
C {lab_pin.sym} 660 670 0 0 {name=l47 lab=trim0}
C {lab_wire.sym} 750 670 0 0 {name=l48 lab=inv0}
C {lab_pin.sym} 840 670 0 1 {name=l49 lab=buf0}
C {lab_pin.sym} 980 670 0 0 {name=l50 lab=trim1}
C {lab_wire.sym} 1070 670 0 0 {name=l51 lab=inv1}
C {lab_pin.sym} 1160 670 0 1 {name=l52 lab=buf1}
C {lab_pin.sym} 1300 670 0 0 {name=l53 lab=trim2}
C {lab_wire.sym} 1390 670 0 0 {name=l54 lab=inv2}
C {lab_pin.sym} 1480 670 0 1 {name=l55 lab=buf2}
C {lab_pin.sym} 1620 670 0 0 {name=l56 lab=trim3}
C {lab_wire.sym} 1710 670 0 0 {name=l57 lab=inv3}
C {lab_pin.sym} 1800 670 0 1 {name=l58 lab=buf3}
C {lab_pin.sym} 1940 670 0 0 {name=l59 lab=trim4}
C {lab_wire.sym} 2030 670 0 0 {name=l60 lab=inv4}
C {lab_pin.sym} 2120 670 0 1 {name=l61 lab=buf4}
C {lab_pin.sym} 260 605 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 260 725 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 260 845 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 260 965 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 460 640 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 500 590 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 500 705 0 1 {name=l68 lab=pulldown}
C {lab_pin.sym} 340 1080 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 260 1035 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 220 85 0 1 {name=lm0 lab=fixed_nm}
C {lab_pin.sym} 460 85 0 1 {name=lm1 lab=fixed_dm}
C {lab_pin.sym} 700 85 0 1 {name=lm2 lab=unit0m}
C {lab_pin.sym} 1020 85 0 1 {name=lm3 lab=unit1m}
C {lab_pin.sym} 1340 85 0 1 {name=lm4 lab=unit2m}
C {lab_pin.sym} 1660 85 0 1 {name=lm5 lab=unit3m}
C {lab_pin.sym} 1980 85 0 1 {name=lm6 lab=unit4m}
