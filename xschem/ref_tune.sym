v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ibias dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref_sh dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=vtune dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=vtg dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=bgo dir=out}
B 5 117.5 17.5 122.5 22.5 {name=bgg dir=in}
B 5 117.5 57.5 122.5 62.5 {name=rm dir=out}
B 5 117.5 97.5 122.5 102.5 {name=rmg dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {ibias} -95 -88 0 0 0.2 0.2 {}
T {en} -95 -48 0 0 0.2 0.2 {}
T {vref_sh} -95 -8 0 0 0.2 0.2 {}
T {vtune} 95 -108 0 1 0.2 0.2 {}
T {vtg} 95 -68 0 1 0.2 0.2 {}
T {bgo} 95 -28 0 1 0.2 0.2 {}
T {bgg} 95 12 0 1 0.2 0.2 {}
T {rm} 95 52 0 1 0.2 0.2 {}
T {rmg} 95 92 0 1 0.2 0.2 {}
T {vdd} 5 -155 0 0 0.2 0.2 {}
T {vss} 5 138 0 0 0.2 0.2 {}
T {ref_tune} -40 100 0 0 0.3 0.3 {}
T {@name} 105 -180 0 0 0.2 0.2 {}
