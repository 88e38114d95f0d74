v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cmfb_dda"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=vcm dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vbn dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=vcn dir=in}
B 5 57.5 17.5 62.5 22.5 {name=vtune dir=in}
B 5 57.5 37.5 62.5 42.5 {name=vcc dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=vlg dir=out}
T {@symname} -35 -5 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
