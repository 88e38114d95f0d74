v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bias_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbpc dir=out}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {vbn} 75 -26 0 1 0.15 0.15 {}
T {vbp} 75 -6 0 1 0.15 0.15 {}
T {vbpc} 75 14 0 1 0.15 0.15 {}
