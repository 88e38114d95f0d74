v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist trim_dac"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vbp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vbpc dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trim0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim4 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=iN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=iD dir=out}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -95 95 0 0 0.2 0.2 {}
T {VDD} 5 -117 0 0 0.15 0.15 {}
T {VSS} 5 103 0 0 0.15 0.15 {}
T {vbp} -95 -86 0 0 0.15 0.15 {}
T {vbpc} -95 -66 0 0 0.15 0.15 {}
T {trim0} -95 -26 0 0 0.15 0.15 {}
T {trim1} -95 -6 0 0 0.15 0.15 {}
T {trim2} -95 14 0 0 0.15 0.15 {}
T {trim3} -95 34 0 0 0.15 0.15 {}
T {trim4} -95 54 0 0 0.15 0.15 {}
T {iN} 95 -26 0 1 0.15 0.15 {}
T {iD} 95 14 0 1 0.15 0.15 {}
