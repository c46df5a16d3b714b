v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sho dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pb dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {sho} -75 -47 0 0 0.2 0.2 {}
T {out} 75 -47 0 1 0.2 0.2 {}
T {en} -75 -7 0 0 0.2 0.2 {}
T {pb} -75 33 0 0 0.2 0.2 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
