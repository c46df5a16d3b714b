v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=en}
C {opin.sym} -500 -360 0 0 {name=p13 lab=nb}
C {opin.sym} -500 -320 0 0 {name=p3 lab=nsink}
C {opin.sym} -500 -280 0 0 {name=p4 lab=pb}
C {opin.sym} -500 -250 0 0 {name=p12 lab=pbgate}
C {opin.sym} -500 -220 0 0 {name=p5 lab=ncas}
C {opin.sym} -500 -190 0 0 {name=p6 lab=pcas}
C {opin.sym} -500 -160 0 0 {name=p7 lab=vref_pre}
C {opin.sym} -500 -120 0 0 {name=p8 lab=vref_sh}
C {opin.sym} -500 -80 0 0 {name=p9 lab=ik}
C {opin.sym} -500 -60 0 0 {name=p14 lab=clamp}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {enable} -20 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mi1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {inverter, minimum size} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=Mi2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {inverter, minimum size} 60 -270 0 0 0.2 0.2 {}
T {input, nbu} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {unit nb diode: 1 uA in W=2 L=2; stays on so ibias never floats} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=nbu}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {pass, nbu = diode gate when on; carries no DC, minimum size} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=nbu}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {nbu to vss when off, minimum size} 60 380 0 0 0.2 0.2 {}
T {pb} 380 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 -220 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 420 -250 0 1 {name=l24 lab=vdd}
T {pb to vdd when off; L=1: its leakage at 85 C would offset pb across the 30 M filter} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=pbu}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=pbu}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=vdd}
T {unit pb diode: 1 uA in W=4 L=2} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=pbu}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=nbu}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {1 uA, copy of the nb unit} 460 180 0 0 0.2 0.2 {}
T {ncas} 780 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=pbu}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=ncasu}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vdd}
T {1 uA, pb unit} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=ncasu}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=ncasu}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=nc1}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
T {cascode replica at sink density (1 uA per W=2 L=2), body effect as in use} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 820 400 0 0 {name=R1 W=0.35 L=68 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=nc1}
C {lab_pin.sym} 820 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l43 lab=vss}
T {500 k: 0.5 V across the sink under the cascode, enough for a sink at 0.45 V overdrive} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=lg1 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=lg2 lab=en}
C {lab_pin.sym} 820 630 0 1 {name=lg3 lab=ncas}
C {lab_pin.sym} 820 600 0 1 {name=lg4 lab=vdd}
T {ncas to vdd when off: the side its PMOS filter recovers from quickly} 860 580 0 0 0.2 0.2 {}
T {pcas} 1180 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=lg5 lab=pcas}
C {lab_pin.sym} 1180 -250 0 0 {name=lg6 lab=enb}
C {lab_pin.sym} 1220 -220 0 1 {name=lg7 lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=lg8 lab=vss}
T {pcas to vss when off: the side its NMOS filter recovers from quickly (pb is at vdd)} 1260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1220 0 0 0 {name=R2 W=0.35 L=18.5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l53 lab=pc1}
C {lab_pin.sym} 1200 0 0 0 {name=l54 lab=vss}
T {135 k: 0.15 V across the load source M4 under the cascode at -40 C, so the cascode keeps 0.2 V at full scale with 1 nA (see the preamp's headroom note)} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l55 lab=pc1}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=pcasu}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=pcasu}
C {lab_pin.sym} 1220 200 0 1 {name=l58 lab=vdd}
T {cascode replica at source density (1 uA per W=4 L=2), well on vdd as in use} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l59 lab=pcasu}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=nbu}
C {lab_pin.sym} 1220 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l62 lab=vss}
T {1 uA, nb unit} 1260 380 0 0 0.2 0.2 {}
T {vref_pre stack} 1580 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M8 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l64 lab=pbu}
C {lab_pin.sym} 1620 30 0 1 {name=l65 lab=vr2}
C {lab_pin.sym} 1620 0 0 1 {name=l66 lab=vdd}
T {1 uA, pb unit} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 200 0 0 {name=R4 W=0.35 L=23.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 170 0 1 {name=l67 lab=vr2}
C {lab_pin.sym} 1620 230 0 1 {name=l68 lab=vrm}
C {lab_pin.sym} 1600 200 0 0 {name=l69 lab=vss}
T {170 k: vref_pre 0.88 V, which splits the room under in between the pair (vds_pair) and its tail} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 400 0 0 {name=R3 W=0.35 L=6.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 370 0 1 {name=l70 lab=vrm}
C {lab_pin.sym} 1620 430 0 1 {name=l71 lab=vr0}
C {lab_pin.sym} 1600 400 0 0 {name=l72 lab=vss}
T {51 k: with R4, lifts the 0.645 V diode to vref_pre at 1.09 uA} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l73 lab=vr0}
C {lab_pin.sym} 1580 600 0 0 {name=l74 lab=vr0}
C {lab_pin.sym} 1620 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l76 lab=vss}
T {diode, nb unit: 0.64 V at 1 uA} 1660 580 0 0 0.2 0.2 {}
T {vref_sh source (vr1)} 1580 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M66 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 1620 830 0 1 {name=l139 lab=vr5}
C {lab_pin.sym} 1620 800 0 1 {name=l140 lab=vdd}
T {switch: no current with en low} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 1000 0 0 {name=R5 W=0.35 L=190 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 970 0 1 {name=l141 lab=vr5}
C {lab_pin.sym} 1620 1030 0 1 {name=l142 lab=vr1}
C {lab_pin.sym} 1600 1000 0 0 {name=l143 lab=vss}
T {1.1 M from vdd: about 1 uA with no transistor in its path, so neither the
mismatch nor the 1/f noise of the bias mirrors reaches vref_sh} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M67 L=16 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l144 lab=vr1}
C {lab_pin.sym} 1580 1200 0 0 {name=l145 lab=vr1}
C {lab_pin.sym} 1620 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l147 lab=vss}
T {diode 3.5/16: 0.70 V at 1 uA; 56 um2 for matching (0.45 mV) and low 1/f; a
weak-inversion diode moves only 11 mV for the 30% change of its current over supply} 1660 1180 0 0 0.2 0.2 {}
T {ik} 2780 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -250 0 0 {name=M28 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2780 -250 0 0 {name=l122 lab=en}
C {lab_pin.sym} 2820 -220 0 1 {name=l123 lab=kd}
C {lab_pin.sym} 2820 -250 0 1 {name=l124 lab=vdd}
T {kd to vdd when off (ik off); L=1: low leakage beside 150 nA} 2860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M11 L=10 W=1 nf=1 mult=50 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l126 lab=kd}
C {lab_pin.sym} 2820 30 0 1 {name=l127 lab=kd}
C {lab_pin.sym} 2820 0 0 1 {name=l128 lab=vdd}
T {diode, 50 copies of the ik device: second step, 1/50} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=M12 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l130 lab=kd}
C {lab_pin.sym} 3220 30 0 1 {name=l131 lab=ik}
C {lab_pin.sym} 3220 0 0 1 {name=l132 lab=vdd}
T {ik: 3 nA, one copy; W=1 L=10 keeps the finger wide enough to match} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M10 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l133 lab=kd}
C {lab_pin.sym} 2780 400 0 0 {name=l134 lab=nbu}
C {lab_pin.sym} 2820 430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l136 lab=vss}
T {first step: nb unit stretched to L=20, about 150 nA} 2860 380 0 0 0.2 0.2 {}
T {Bias filters: each R is a MOS at V_DS = 0 whose gate is held by a diode-connected replica of it at 3 nA, source on the unfiltered node, so R is about n Vt / 3 nA (12 M) at every corner; a gate on a rail gave 2 M at ff_hot and 49 G at ss_cold. Poly would need 6,000 squares of xhigh_po per 12 M (and xhigh_po is noiseless in ngspice); lvt or a body on source alone still leaves the drive to the corner. PMOS filters serve nodes near vdd and NMOS filters low nodes, so each gate stays 0.2 V inside the rails at -40 C. Off-state pulls and capacitors sit on the side a filter recovers from at full current (a PMOS filter slews at only 3 nA when its output is low); where that rail conflicts with the generator, the filter gate is pulled off too.} 3580 -620 0 0 0.2 0.2 {}
T {filter gate bias: 3 nA units of the ik chain} 3580 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -400 0 0 {name=M50 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=lg9 lab=vdd}
C {lab_pin.sym} 3580 -400 0 0 {name=lg10 lab=kd}
C {lab_pin.sym} 3620 -370 0 1 {name=lg11 lab=kn}
C {lab_pin.sym} 3620 -400 0 1 {name=lg12 lab=vdd}
T {3 nA, ik unit, into the kn diode} 3660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -250 0 0 {name=M51 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -280 0 1 {name=lg13 lab=kn}
C {lab_pin.sym} 3580 -250 0 0 {name=lg14 lab=kn}
C {lab_pin.sym} 3620 -220 0 1 {name=lg15 lab=vss}
C {lab_pin.sym} 3620 -250 0 1 {name=lg16 lab=vss}
T {kn diode, as the ik diode in krum_fb} 3660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=M52 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=lg17 lab=pbgate}
C {lab_pin.sym} 3580 -100 0 0 {name=lg18 lab=kn}
C {lab_pin.sym} 3620 -70 0 1 {name=lg19 lab=vss}
C {lab_pin.sym} 3620 -100 0 1 {name=lg20 lab=vss}
T {3 nA out of pbgate; weak inversion, 0.1 V is enough} 3660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 50 0 0 {name=M53 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 20 0 1 {name=lg21 lab=ncgate}
C {lab_pin.sym} 3580 50 0 0 {name=lg22 lab=kn}
C {lab_pin.sym} 3620 80 0 1 {name=lg23 lab=vss}
C {lab_pin.sym} 3620 50 0 1 {name=lg24 lab=vss}
T {3 nA out of ncgate} 3660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=M54 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=lg25 lab=vpgate}
C {lab_pin.sym} 3580 200 0 0 {name=lg26 lab=kn}
C {lab_pin.sym} 3620 230 0 1 {name=lg27 lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=lg28 lab=vss}
T {3 nA out of vpgate} 3660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 350 0 0 {name=M55 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 320 0 1 {name=lg29 lab=vdd}
C {lab_pin.sym} 3580 350 0 0 {name=lg30 lab=kd}
C {lab_pin.sym} 3620 380 0 1 {name=lg31 lab=pcgate}
C {lab_pin.sym} 3620 350 0 1 {name=lg32 lab=vdd}
T {3 nA into pcgate} 3660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 500 0 0 {name=M56 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=lg33 lab=vdd}
C {lab_pin.sym} 3580 500 0 0 {name=lg34 lab=kd}
C {lab_pin.sym} 3620 530 0 1 {name=lg35 lab=vsgate}
C {lab_pin.sym} 3620 500 0 1 {name=lg36 lab=vdd}
T {3 nA into vsgate} 3660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 650 0 0 {name=M57 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 620 0 1 {name=lg37 lab=vdd}
C {lab_pin.sym} 3580 650 0 0 {name=lg38 lab=kd}
C {lab_pin.sym} 3620 680 0 1 {name=lg39 lab=nbgate}
C {lab_pin.sym} 3620 650 0 1 {name=lg40 lab=vdd}
T {3 nA into nbgate} 3660 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 800 0 0 {name=M58 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=lg41 lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=lg42 lab=kd}
C {lab_pin.sym} 3620 830 0 1 {name=lg43 lab=nsgate}
C {lab_pin.sym} 3620 800 0 1 {name=lg44 lab=vdd}
T {3 nA into nsgate} 3660 780 0 0 0.2 0.2 {}
T {pb filter: PMOS, gate held by a replica} 4380 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -400 0 0 {name=M30 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 1 {name=lg45 lab=pbu}
C {lab_pin.sym} 4380 -400 0 0 {name=lg46 lab=pbgate}
C {lab_pin.sym} 4420 -370 0 1 {name=lg47 lab=pbgate}
C {lab_pin.sym} 4420 -400 0 1 {name=lg48 lab=pbu}
T {replica at pbu: V_SG at 3 nA, so each filter device with this gate is about n Vt / 3 nA at V_DS = 0} 4460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -250 0 0 {name=M34 L=6 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -280 0 1 {name=lg49 lab=pbu}
C {lab_pin.sym} 4380 -250 0 0 {name=lg50 lab=pbgate}
C {lab_pin.sym} 4420 -220 0 1 {name=lg51 lab=pb}
C {lab_pin.sym} 4420 -250 0 1 {name=lg52 lab=pb}
T {filter R: the replica's V_SG on L=6, so 3 times its 12 M; well on the output} 4460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -100 0 0 {name=M37 L=20 W=20 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -130 0 1 {name=lg53 lab=vdd}
C {lab_pin.sym} 4380 -100 0 0 {name=lg54 lab=pb}
C {lab_pin.sym} 4420 -70 0 1 {name=lg55 lab=vdd}
C {lab_pin.sym} 4420 -100 0 1 {name=lg56 lab=vdd}
T {pb capacitor to vdd, 3 x W=20 L=20, about 5 pF at 0.6 to 0.8 V of V_SG; pb starts high in a supply ramp} 4460 -120 0 0 0.2 0.2 {}
T {ncas filter} 5180 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -400 0 0 {name=M31 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -430 0 1 {name=lg57 lab=ncasu}
C {lab_pin.sym} 5180 -400 0 0 {name=lg58 lab=ncgate}
C {lab_pin.sym} 5220 -370 0 1 {name=lg59 lab=ncgate}
C {lab_pin.sym} 5220 -400 0 1 {name=lg60 lab=vdd}
T {replica at ncasu: V_SG at 3 nA, so each filter device with this gate is about n Vt / 3 nA at V_DS = 0; well on vdd as the filter's, so the gate can be pulled to vdd when off} 5260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -250 0 0 {name=M38 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -280 0 1 {name=lg61 lab=ncasu}
C {lab_pin.sym} 5180 -250 0 0 {name=lg62 lab=ncgate}
C {lab_pin.sym} 5220 -220 0 1 {name=lg63 lab=ncas}
C {lab_pin.sym} 5220 -250 0 1 {name=lg64 lab=vdd}
T {filter R 4 to 6 M: the replica's V_SG on 4 times its width; the output starts low in a supply ramp and then slews at 12 nA; well on vdd, as the replica's} 5260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=M40 L=20 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -130 0 1 {name=lg65 lab=vss}
C {lab_pin.sym} 5180 -100 0 0 {name=lg66 lab=ncas}
C {lab_pin.sym} 5220 -70 0 1 {name=lg67 lab=vss}
C {lab_pin.sym} 5220 -100 0 1 {name=lg68 lab=vss}
T {ncas capacitor to vss, 9 pF: 3 to 5 kHz, and cascode gate noise reaches the input at under 1/400} 5260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 50 0 0 {name=M43 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 20 0 1 {name=lg69 lab=vdd}
C {lab_pin.sym} 5180 50 0 0 {name=lg70 lab=en}
C {lab_pin.sym} 5220 80 0 1 {name=lg71 lab=ncgate}
C {lab_pin.sym} 5220 50 0 1 {name=lg72 lab=vdd}
T {ncgate to vdd when off: M38 opens, so ncas held at vdd draws nothing through ncasu} 5260 30 0 0 0.2 0.2 {}
T {pcas filter: NMOS, pcas too low for a PMOS gate at -40 C} 5980 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 -400 0 0 {name=M32 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -430 0 1 {name=lg73 lab=pcgate}
C {lab_pin.sym} 5980 -400 0 0 {name=lg74 lab=pcgate}
C {lab_pin.sym} 6020 -370 0 1 {name=lg75 lab=pcasu}
C {lab_pin.sym} 6020 -400 0 1 {name=lg76 lab=vss}
T {replica at pcasu: V_GS at 3 nA} 6060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 -250 0 0 {name=M41 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -280 0 1 {name=lg77 lab=pcasu}
C {lab_pin.sym} 5980 -250 0 0 {name=lg78 lab=pcgate}
C {lab_pin.sym} 6020 -220 0 1 {name=lg79 lab=pcas}
C {lab_pin.sym} 6020 -250 0 1 {name=lg80 lab=vss}
T {filter R, 12 M, as the replica} 6060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 -100 0 0 {name=M45 L=20 W=20 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -130 0 1 {name=lg81 lab=vss}
C {lab_pin.sym} 5980 -100 0 0 {name=lg82 lab=pcas}
C {lab_pin.sym} 6020 -70 0 1 {name=lg83 lab=vss}
C {lab_pin.sym} 6020 -100 0 1 {name=lg84 lab=vss}
T {pcas capacitor to vss, 3 x 3.4 pF} 6060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 50 0 0 {name=M44 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 20 0 1 {name=lg85 lab=pcgate}
C {lab_pin.sym} 5980 50 0 0 {name=lg86 lab=enb}
C {lab_pin.sym} 6020 80 0 1 {name=lg87 lab=vss}
C {lab_pin.sym} 6020 50 0 1 {name=lg88 lab=vss}
T {pcgate to vss when off: M41 opens, so pcas held at vss draws nothing from R2 and M6} 6060 30 0 0 0.2 0.2 {}
T {vref_pre filter} 6780 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 -400 0 0 {name=M33 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6820 -430 0 1 {name=lg89 lab=vr2}
C {lab_pin.sym} 6780 -400 0 0 {name=lg90 lab=vpgate}
C {lab_pin.sym} 6820 -370 0 1 {name=lg91 lab=vpgate}
C {lab_pin.sym} 6820 -400 0 1 {name=lg92 lab=vdd}
T {replica at vr2: V_SG at 3 nA, so each filter device with this gate is about n Vt / 3 nA at V_DS = 0; well on vdd as the filter's, so the gate can be pulled to vdd when off} 6860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 -250 0 0 {name=M18 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6820 -280 0 1 {name=lg93 lab=vr2}
C {lab_pin.sym} 6780 -250 0 0 {name=lg94 lab=vpgate}
C {lab_pin.sym} 6820 -220 0 1 {name=lg95 lab=vref_pre}
C {lab_pin.sym} 6820 -250 0 1 {name=lg96 lab=vdd}
T {filter R 4 to 6 M: the replica's V_SG on 4 times its width; the output starts low in a supply ramp and then slews at 12 nA; well on vdd, as the replica's} 6860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 -100 0 0 {name=C1 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6800 -130 0 1 {name=lg97 lab=vref_pre}
C {lab_pin.sym} 6800 -70 0 1 {name=lg98 lab=vss}
T {10 pF: 3 to 4 kHz; vref_pre noise moves only the 3 nA pair and the replica} 6840 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 50 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 20 0 1 {name=lg99 lab=vdd}
C {lab_pin.sym} 6780 50 0 0 {name=lg100 lab=en}
C {lab_pin.sym} 6820 80 0 1 {name=lg101 lab=vref_pre}
C {lab_pin.sym} 6820 50 0 1 {name=lg102 lab=vdd}
T {vref_pre to vdd when off; L=1: low leakage into the 12 M node} 6860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 200 0 0 {name=M46 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 170 0 1 {name=lg103 lab=vdd}
C {lab_pin.sym} 6780 200 0 0 {name=lg104 lab=en}
C {lab_pin.sym} 6820 230 0 1 {name=lg105 lab=vpgate}
C {lab_pin.sym} 6820 200 0 1 {name=lg106 lab=vdd}
T {vpgate to vdd when off: M18 opens, so vref_pre held at vdd draws nothing through the vref stack} 6860 180 0 0 0.2 0.2 {}
T {vref_sh filter} 7580 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -400 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -430 0 1 {name=lg107 lab=vsgate}
C {lab_pin.sym} 7580 -400 0 0 {name=lg108 lab=vsgate}
C {lab_pin.sym} 7620 -370 0 1 {name=lg109 lab=vr1}
C {lab_pin.sym} 7620 -400 0 1 {name=lg110 lab=vss}
T {replica at vr1: V_GS at 3 nA} 7660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -250 0 0 {name=M23 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -280 0 1 {name=lg111 lab=vr1}
C {lab_pin.sym} 7580 -250 0 0 {name=lg112 lab=vsgate}
C {lab_pin.sym} 7620 -220 0 1 {name=lg113 lab=vref_sh_1}
C {lab_pin.sym} 7620 -250 0 1 {name=lg114 lab=vss}
T {filter R, 12 M, as the replica} 7660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -100 0 0 {name=M24 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -130 0 1 {name=lg115 lab=vref_sh_1}
C {lab_pin.sym} 7580 -100 0 0 {name=lg116 lab=vsgate}
C {lab_pin.sym} 7620 -70 0 1 {name=lg117 lab=vref_sh}
C {lab_pin.sym} 7620 -100 0 1 {name=lg118 lab=vss}
T {filter R, 12 M} 7660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7600 80 0 0 {name=C2 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7600 50 0 1 {name=lg119 lab=vref_sh}
C {lab_pin.sym} 7600 110 0 1 {name=lg120 lab=vss}
T {10 pF: 0.7 kHz with 24 M, since the OTA's noise gain from vref_sh is about C1/C2} 7640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 230 0 0 {name=M27 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 200 0 1 {name=lg121 lab=vref_sh}
C {lab_pin.sym} 7580 230 0 0 {name=lg122 lab=enb}
C {lab_pin.sym} 7620 260 0 1 {name=lg123 lab=vss}
C {lab_pin.sym} 7620 230 0 1 {name=lg124 lab=vss}
T {vref_sh to vss when off; L=1: low leakage into the 24 M node} 7660 210 0 0 0.2 0.2 {}
T {nb: nbu filtered, for the preamp's follower sink} 8380 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 -400 0 0 {name=M35 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8420 -430 0 1 {name=lg125 lab=nbgate}
C {lab_pin.sym} 8380 -400 0 0 {name=lg126 lab=nbgate}
C {lab_pin.sym} 8420 -370 0 1 {name=lg127 lab=nbu}
C {lab_pin.sym} 8420 -400 0 1 {name=lg128 lab=vss}
T {replica at nbu: V_GS at 3 nA} 8460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 -250 0 0 {name=M36 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8420 -280 0 1 {name=lg129 lab=nbu}
C {lab_pin.sym} 8380 -250 0 0 {name=lg130 lab=nbgate}
C {lab_pin.sym} 8420 -220 0 1 {name=lg131 lab=nb}
C {lab_pin.sym} 8420 -250 0 1 {name=lg132 lab=vss}
T {filter R, 12 M, as the replica} 8460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 -100 0 0 {name=M39 L=20 W=20 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8420 -130 0 1 {name=lg133 lab=vss}
C {lab_pin.sym} 8380 -100 0 0 {name=lg134 lab=nb}
C {lab_pin.sym} 8420 -70 0 1 {name=lg135 lab=vss}
C {lab_pin.sym} 8420 -100 0 1 {name=lg136 lab=vss}
T {nb capacitor to vss, 2 x 3.4 pF} 8460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 50 0 0 {name=M42 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8420 20 0 1 {name=lg137 lab=nb}
C {lab_pin.sym} 8380 50 0 0 {name=lg138 lab=enb}
C {lab_pin.sym} 8420 80 0 1 {name=lg139 lab=vss}
C {lab_pin.sym} 8420 50 0 1 {name=lg140 lab=vss}
T {nb to vss when off} 8460 30 0 0 0.2 0.2 {}
T {nsink: the preamp sink's bias, filtered} 9180 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9200 -550 0 0 {name=M60 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9220 -580 0 1 {name=lg141 lab=vdd}
C {lab_pin.sym} 9180 -550 0 0 {name=lg142 lab=pbu}
C {lab_pin.sym} 9220 -520 0 1 {name=lg143 lab=nsr}
C {lab_pin.sym} 9220 -550 0 1 {name=lg144 lab=vdd}
T {1 uA, pb unit} 9260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9200 -700 0 0 {name=M61 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9220 -730 0 1 {name=lg145 lab=nsr}
C {lab_pin.sym} 9180 -700 0 0 {name=lg146 lab=nsr}
C {lab_pin.sym} 9220 -670 0 1 {name=lg147 lab=vss}
C {lab_pin.sym} 9220 -700 0 1 {name=lg148 lab=vss}
T {sink replica, W/L 1/24 of the preamp sink M2 (W=4 L=4): about 25 uA there} 9260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9200 -400 0 0 {name=M62 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9220 -430 0 1 {name=lg149 lab=nsgate}
C {lab_pin.sym} 9180 -400 0 0 {name=lg150 lab=nsgate}
C {lab_pin.sym} 9220 -370 0 1 {name=lg151 lab=nsr}
C {lab_pin.sym} 9220 -400 0 1 {name=lg152 lab=nsr}
T {replica at nsr: V_GS at 3 nA; body on source (isolated p-well), so the gate stays 0.2 V under vdd at -40 C} 9260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9200 -250 0 0 {name=M63 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9220 -280 0 1 {name=lg153 lab=nsr}
C {lab_pin.sym} 9180 -250 0 0 {name=lg154 lab=nsgate}
C {lab_pin.sym} 9220 -220 0 1 {name=lg155 lab=nsink}
C {lab_pin.sym} 9220 -250 0 1 {name=lg156 lab=nsink}
T {filter R, 12 M; body on the output} 9260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9200 -100 0 0 {name=M64 L=20 W=20 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9220 -130 0 1 {name=lg157 lab=vss}
C {lab_pin.sym} 9180 -100 0 0 {name=lg158 lab=nsink}
C {lab_pin.sym} 9220 -70 0 1 {name=lg159 lab=vss}
C {lab_pin.sym} 9220 -100 0 1 {name=lg160 lab=vss}
T {nsink capacitor to vss, 2 x 3.4 pF} 9260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9200 50 0 0 {name=M65 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9220 20 0 1 {name=lg161 lab=nsink}
C {lab_pin.sym} 9180 50 0 0 {name=lg162 lab=enb}
C {lab_pin.sym} 9220 80 0 1 {name=lg163 lab=vss}
C {lab_pin.sym} 9220 50 0 1 {name=lg164 lab=vss}
T {nsink to vss when off: preamp sinks off} 9260 30 0 0 0.2 0.2 {}

T {start-up clamp delay: clamp high from en rising until about 5 ms later (4.5 to 6.1 ms over the corners, startup bench), when pre_hi has settled within 0.2 mV for 1.6 ms or more} 9980 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 -400 0 0 {name=M70 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10020 -430 0 1 {name=lx900 lab=vdd}
C {lab_pin.sym} 9980 -400 0 0 {name=lx901 lab=kd}
C {lab_pin.sym} 10020 -370 0 1 {name=lx902 lab=ramp1}
C {lab_pin.sym} 10020 -400 0 1 {name=lx903 lab=vdd}
T {charge: five ik units in series on kd, a fifth of 3 nA
(0.74 nA at tt); from the reference pre_hi settles on} 10060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 -250 0 0 {name=M71 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10020 -280 0 1 {name=lx904 lab=ramp1}
C {lab_pin.sym} 9980 -250 0 0 {name=lx905 lab=kd}
C {lab_pin.sym} 10020 -220 0 1 {name=lx906 lab=ramp2}
C {lab_pin.sym} 10020 -250 0 1 {name=lx907 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 -100 0 0 {name=M72 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10020 -130 0 1 {name=lx908 lab=ramp2}
C {lab_pin.sym} 9980 -100 0 0 {name=lx909 lab=kd}
C {lab_pin.sym} 10020 -70 0 1 {name=lx910 lab=ramp3}
C {lab_pin.sym} 10020 -100 0 1 {name=lx911 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 50 0 0 {name=M73 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10020 20 0 1 {name=lx912 lab=ramp3}
C {lab_pin.sym} 9980 50 0 0 {name=lx913 lab=kd}
C {lab_pin.sym} 10020 80 0 1 {name=lx914 lab=ramp4}
C {lab_pin.sym} 10020 50 0 1 {name=lx915 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 200 0 0 {name=M74 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10020 170 0 1 {name=lx916 lab=ramp4}
C {lab_pin.sym} 9980 200 0 0 {name=lx917 lab=kd}
C {lab_pin.sym} 10020 230 0 1 {name=lx918 lab=ramp}
C {lab_pin.sym} 10020 200 0 1 {name=lx919 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 10000 350 0 0 {name=M75 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 320 0 1 {name=lx920 lab=ramp}
C {lab_pin.sym} 9980 350 0 0 {name=lx921 lab=enb}
C {lab_pin.sym} 10020 380 0 1 {name=lx922 lab=vss}
C {lab_pin.sym} 10020 350 0 1 {name=lx923 lab=vss}
T {reset: ramp to vss while en is low; empties 6 pF
within a 2 us glitch (enable bench: same release)} 10060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 500 0 0 {name=M76 L=20 W=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 470 0 1 {name=lx924 lab=vss}
C {lab_pin.sym} 9980 500 0 0 {name=lx925 lab=ramp}
C {lab_pin.sym} 10020 530 0 1 {name=lx926 lab=vss}
C {lab_pin.sym} 10020 500 0 1 {name=lx927 lab=vss}
T {ramp capacitor: 2 x W=20 L=20 gate, 6 pF inverted;
0.74 nA reaches the 0.97 V trip in 5.4 ms (tt);
a quarter of the area of 6 pF of MIM} 10060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10400 -400 0 0 {name=M77 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10420 -430 0 1 {name=lx928 lab=vdd}
C {lab_pin.sym} 10380 -400 0 0 {name=lx929 lab=kd}
C {lab_pin.sym} 10420 -370 0 1 {name=lx930 lab=trip1}
C {lab_pin.sym} 10420 -400 0 1 {name=lx931 lab=vdd}
T {stage 1 load: one 3 nA ik unit} 10460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10400 -250 0 0 {name=M78 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -280 0 1 {name=lx932 lab=trip1}
C {lab_pin.sym} 10380 -250 0 0 {name=lx933 lab=ramp}
C {lab_pin.sym} 10420 -220 0 1 {name=lx934 lab=trip0}
C {lab_pin.sym} 10420 -250 0 1 {name=lx935 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10400 -100 0 0 {name=M79 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -130 0 1 {name=lx936 lab=trip0}
C {lab_pin.sym} 10380 -100 0 0 {name=lx937 lab=trip0}
C {lab_pin.sym} 10420 -70 0 1 {name=lx938 lab=vss}
C {lab_pin.sym} 10420 -100 0 1 {name=lx939 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 10400 50 0 0 {name=M80 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 20 0 1 {name=lx940 lab=vdd}
C {lab_pin.sym} 10380 50 0 0 {name=lx941 lab=en}
C {lab_pin.sym} 10420 80 0 1 {name=lx942 lab=trip1}
C {lab_pin.sym} 10420 50 0 1 {name=lx943 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10800 -400 0 0 {name=M81 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10820 -430 0 1 {name=lx944 lab=vdd}
C {lab_pin.sym} 10780 -400 0 0 {name=lx945 lab=trip1}
C {lab_pin.sym} 10820 -370 0 1 {name=lx946 lab=trip2}
C {lab_pin.sym} 10820 -400 0 1 {name=lx947 lab=vdd}
T {stage 2: sources once trip1 falls} 10860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10800 -250 0 0 {name=M82 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10820 -280 0 1 {name=lx948 lab=trip2}
C {lab_pin.sym} 10780 -250 0 0 {name=lx949 lab=kn}
C {lab_pin.sym} 10820 -220 0 1 {name=lx950 lab=vss}
C {lab_pin.sym} 10820 -250 0 1 {name=lx951 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10800 -100 0 0 {name=M83 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10820 -130 0 1 {name=lx952 lab=trip2}
C {lab_pin.sym} 10780 -100 0 0 {name=lx953 lab=enb}
C {lab_pin.sym} 10820 -70 0 1 {name=lx954 lab=vss}
C {lab_pin.sym} 10820 -100 0 1 {name=lx955 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 11200 -400 0 0 {name=M84 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11220 -430 0 1 {name=lx956 lab=vdd}
C {lab_pin.sym} 11180 -400 0 0 {name=lx957 lab=kd}
C {lab_pin.sym} 11220 -370 0 1 {name=lx958 lab=clamp}
C {lab_pin.sym} 11220 -400 0 1 {name=lx959 lab=vdd}
T {stage 3: clamp held high by 3 nA} 11260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 -250 0 0 {name=M85 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 -280 0 1 {name=lx960 lab=clamp}
C {lab_pin.sym} 11180 -250 0 0 {name=lx961 lab=trip2}
C {lab_pin.sym} 11220 -220 0 1 {name=lx962 lab=vss}
C {lab_pin.sym} 11220 -250 0 1 {name=lx963 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 11200 -100 0 0 {name=M86 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 -130 0 1 {name=lx964 lab=vdd}
C {lab_pin.sym} 11180 -100 0 0 {name=lx965 lab=en}
C {lab_pin.sym} 11220 -70 0 1 {name=lx966 lab=clamp}
C {lab_pin.sym} 11220 -100 0 1 {name=lx967 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10000 650 0 0 {name=M87 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 620 0 1 {name=lx968 lab=vdd}
C {lab_pin.sym} 9980 650 0 0 {name=lx969 lab=trip1}
C {lab_pin.sym} 10020 680 0 1 {name=lx970 lab=ramp}
C {lab_pin.sym} 10020 650 0 1 {name=lx971 lab=vdd}
T {latch: ramp to vdd once trip1 falls: no chatter on
the slow ramp, and the charge stack then draws nothing} 10060 610 0 0 0.2 0.2 {}
T {trips at two V_GS of 3 nA over the
M79 diode (0.97 V at tt), where the
ramp has left its slow start} 10460 -280 0 0 0.2 0.2 {}
T {diode under M78: doubles the trip} 10460 -120 0 0 0.2 0.2 {}
T {trip1 to vdd while en is low} 10460 30 0 0 0.2 0.2 {}
T {sink: one kn unit, 3 nA} 10860 -270 0 0 0.2 0.2 {}
T {trip2 to vss while en is low} 10860 -120 0 0 0.2 0.2 {}
T {pulls clamp down in a few us} 11260 -270 0 0 0.2 0.2 {}
T {clamp to vdd while en is low:
a glitch re-arms the whole delay} 11260 -130 0 0 0.2 0.2 {}
