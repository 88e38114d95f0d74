v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tune_servo"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vcm dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vbn dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=iD dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=vtune dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=vloop dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=rfb dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=rlg dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vcn dir=out}
B 5 77.5 77.5 82.5 82.5 {name=vcc dir=out}
B 5 77.5 117.5 82.5 122.5 {name=vcp dir=out}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -30 165 0 0 0.2 0.2 {}
