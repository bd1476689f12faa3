v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
L 4 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout}
L 4 -100 20 -80 20 {}
T {vssa} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vssa dir=inout}
L 4 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
L 4 80 60 100 60 {}
T {vbp} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vbp dir=out}
L 4 80 80 100 80 {}
T {vbpc} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vbpc dir=out}
T {@symname} -60 105 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
