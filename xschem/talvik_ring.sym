v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 70 -60 70 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdda dir=inout}
L 4 -80 10 -60 10 {}
T {vdda} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vssa dir=inout}
L 4 -80 30 -60 30 {}
T {vssa} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ictl dir=in}
L 4 -80 50 -60 50 {}
T {ictl} -55 44 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
L 4 60 10 80 10 {}
T {out} 55 4 0 1 0.2 0.2 {}
T {@symname} -55 75 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
