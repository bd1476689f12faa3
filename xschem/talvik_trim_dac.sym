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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 4 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout}
L 4 -100 20 -80 20 {}
T {vssa} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vssa dir=inout}
L 4 -100 40 -80 40 {}
T {vbp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
L 4 -100 60 -80 60 {}
T {vbpc} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbpc dir=in}
L 4 -100 80 -80 80 {}
T {trim0} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim0 dir=in}
L 4 -100 100 -80 100 {}
T {trim1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim1 dir=in}
L 4 -100 120 -80 120 {}
T {trim2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=trim2 dir=in}
L 4 -100 140 -80 140 {}
T {trim3} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=trim3 dir=in}
L 4 -100 160 -80 160 {}
T {trim4} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=trim4 dir=in}
L 4 80 180 100 180 {}
T {iout} 75 174 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=iout dir=out}
T {@symname} -60 205 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
