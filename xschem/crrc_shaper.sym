v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 120 0 140 0 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=pre dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pz dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=sho dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=sfb dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vref_sh dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=vtune dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=pb dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {pre} -115 -108 0 0 0.2 0.2 {}
T {pz} -115 -68 0 0 0.2 0.2 {}
T {sfb} -115 -28 0 0 0.2 0.2 {}
T {vref_sh} -115 12 0 0 0.2 0.2 {}
T {vtune} -115 52 0 0 0.2 0.2 {}
T {pb} -115 92 0 0 0.2 0.2 {}
T {sho} 115 -8 0 1 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 118 0 0 0.2 0.2 {}
T {crrc_shaper} -50 -40 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
