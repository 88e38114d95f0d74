v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist gm_cell k=@k rsk=@rsk rsw=@rsw"
template="name=x1 k=1 rsk=1 rsw=2"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=outp dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=outn dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vbn dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=vcn dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=vcc dir=in}
B 5 57.5 17.5 62.5 22.5 {name=vtune dir=in}
B 5 57.5 37.5 62.5 42.5 {name=vcp dir=in}
B 5 57.5 57.5 62.5 62.5 {name=vlg dir=in}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name k=@k} -30 85 0 0 0.2 0.2 {}
T {inp} -55 -46 0 0 0.15 0.15 {}
T {inn} -55 -26 0 0 0.15 0.15 {}
T {outp} 25 -46 0 0 0.15 0.15 {}
T {outn} 25 -26 0 0 0.15 0.15 {}
T {vbn} -55 14 0 0 0.15 0.15 {}
T {vcn} -55 34 0 0 0.15 0.15 {}
T {vcc} -55 54 0 0 0.15 0.15 {}
T {vtune} 20 14 0 0 0.15 0.15 {}
T {vcp} 30 34 0 0 0.15 0.15 {}
T {vlg} 30 54 0 0 0.15 0.15 {}
