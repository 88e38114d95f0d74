v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist buffer"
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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {@symname} -35 -50 0 0 0.25 0.25 {}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {vbn} -75 36 0 0 0.15 0.15 {}
T {inp} -75 -24 0 0 0.15 0.15 {}
T {inn} -75 16 0 0 0.15 0.15 {}
T {outp} 75 -24 0 1 0.15 0.15 {}
T {outn} 75 16 0 1 0.15 0.15 {}
