v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=en}
C {opin.sym} -500 -280 0 0 {name=p4 lab=pb}
C {opin.sym} -500 -240 0 0 {name=p5 lab=ncas}
C {opin.sym} -500 -200 0 0 {name=p6 lab=pcas}
C {opin.sym} -500 -160 0 0 {name=p7 lab=vref_pre}
C {opin.sym} -500 -120 0 0 {name=p8 lab=vref_sh}
C {opin.sym} -500 -80 0 0 {name=p9 lab=ik}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 -220 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 420 -250 0 1 {name=l24 lab=vdd}
T {pb to vdd when off, minimum size} 460 -270 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l44 lab=ncas}
C {lab_pin.sym} 780 600 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 820 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l47 lab=vss}
T {ncas to vss when off, minimum size} 860 580 0 0 0.2 0.2 {}
T {pcas} 1180 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1220 -220 0 1 {name=l50 lab=pcas}
C {lab_pin.sym} 1220 -250 0 1 {name=l51 lab=vdd}
T {pcas to vdd when off, minimum size} 1260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1220 0 0 0 {name=R2 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l53 lab=pc1}
C {lab_pin.sym} 1200 0 0 0 {name=l54 lab=vss}
T {250 k: 0.25 V across the source under the cascode} 1260 -20 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M47 L=16 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l144 lab=vr1}
C {lab_pin.sym} 1580 1200 0 0 {name=l145 lab=vr1}
C {lab_pin.sym} 1620 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l147 lab=vss}
T {diode 3.5/16: 0.70 V at 1 uA; 56 um2 for matching (0.45 mV) and low 1/f; a
weak-inversion diode moves only 11 mV for the 30% change of its current over supply} 1660 1180 0 0 0.2 0.2 {}
T {vref_pre filter} 1980 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M18 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l77 lab=vr2}
C {lab_pin.sym} 1980 0 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l79 lab=fp1}
C {lab_pin.sym} 2020 0 0 1 {name=l80 lab=vref_pre}
T {filter R: gate on vss, about 3 M per W=0.42 L=20; well on the output speeds the start} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M19 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l81 lab=fp1}
C {lab_pin.sym} 1980 200 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2020 230 0 1 {name=l83 lab=fp2}
C {lab_pin.sym} 2020 200 0 1 {name=l84 lab=vref_pre}
T {filter R, as above} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l85 lab=fp2}
C {lab_pin.sym} 1980 400 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2020 430 0 1 {name=l87 lab=fp3}
C {lab_pin.sym} 2020 400 0 1 {name=l88 lab=vref_pre}
T {filter R, as above} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=M21 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l89 lab=fp3}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2020 630 0 1 {name=l91 lab=vref_pre}
C {lab_pin.sym} 2020 600 0 1 {name=l92 lab=vref_pre}
T {filter R, as above; four give about 12 M} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=C1 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l93 lab=vref_pre}
C {lab_pin.sym} 2000 830 0 1 {name=l94 lab=vss}
T {10 pF: with 12 M, corner about 1.3 kHz} 2040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l95 lab=vref_pre}
C {lab_pin.sym} 1980 1000 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 2020 1030 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l98 lab=vss}
T {vref_pre to vss when off; L=1: low leakage into the 12 M node} 2060 980 0 0 0.2 0.2 {}
T {vref_sh filter} 2380 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M23 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l99 lab=vr1}
C {lab_pin.sym} 2380 0 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l101 lab=fs1}
C {lab_pin.sym} 2420 0 0 1 {name=l102 lab=vref_sh}
T {filter R: gate on vss, about 3 M per W=0.42 L=20; well on the output speeds the start} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=M24 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l103 lab=fs1}
C {lab_pin.sym} 2380 200 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2420 230 0 1 {name=l105 lab=fs2}
C {lab_pin.sym} 2420 200 0 1 {name=l106 lab=vref_sh}
T {filter R, as above} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=M25 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l107 lab=fs2}
C {lab_pin.sym} 2380 400 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2420 430 0 1 {name=l109 lab=fs3}
C {lab_pin.sym} 2420 400 0 1 {name=l110 lab=vref_sh}
T {filter R, as above} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=M26 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l111 lab=fs3}
C {lab_pin.sym} 2380 600 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2420 630 0 1 {name=l113 lab=vref_sh}
C {lab_pin.sym} 2420 600 0 1 {name=l114 lab=vref_sh}
T {filter R, as above; four give about 12 M} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=C2 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l115 lab=vref_sh}
C {lab_pin.sym} 2400 830 0 1 {name=l116 lab=vss}
T {10 pF: with 12 M, corner about 1.3 kHz} 2440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M27 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l117 lab=vref_sh}
C {lab_pin.sym} 2380 1000 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 2420 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l120 lab=vss}
T {vref_sh to vss when off; L=1: low leakage into the 12 M node} 2460 980 0 0 0.2 0.2 {}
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
T {pb low-pass: bias noise stays off the signal path above about 1 kHz} 3600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M34 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 1 {name=lf21 lab=pbu}
C {lab_pin.sym} 3980 -400 0 0 {name=lf22 lab=vss}
C {lab_pin.sym} 4020 -370 0 1 {name=lf23 lab=pf1}
C {lab_pin.sym} 4020 -400 0 1 {name=lf24 lab=vdd}
T {pb filter R: regular-Vt gate on vss, near threshold at pb, some MOhm each} 4060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -280 0 0 {name=M35 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -310 0 1 {name=lf25 lab=pf1}
C {lab_pin.sym} 3980 -280 0 0 {name=lf26 lab=vss}
C {lab_pin.sym} 4020 -250 0 1 {name=lf27 lab=pf2}
C {lab_pin.sym} 4020 -280 0 1 {name=lf28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -160 0 0 {name=M36 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -190 0 1 {name=lf29 lab=pf2}
C {lab_pin.sym} 3980 -160 0 0 {name=lf30 lab=vss}
C {lab_pin.sym} 4020 -130 0 1 {name=lf31 lab=pb}
C {lab_pin.sym} 4020 -160 0 1 {name=lf32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=M37 L=20 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 70 0 1 {name=lf33 lab=vss}
C {lab_pin.sym} 3980 100 0 0 {name=lf34 lab=pb}
C {lab_pin.sym} 4020 130 0 1 {name=lf35 lab=vss}
C {lab_pin.sym} 4020 100 0 1 {name=lf36 lab=vss}
T {pb capacitor to vss, 9 pF (inverted: pb sits 1.2 V above vss)} 4060 80 0 0 0.2 0.2 {}
T {ncas and pcas low-pass: a cascode gate moves its source a little, so its noise is kept out too} 4400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=M38 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 1 {name=lf37 lab=ncasu}
C {lab_pin.sym} 4380 -400 0 0 {name=lf38 lab=vss}
C {lab_pin.sym} 4420 -370 0 1 {name=lf39 lab=ncf1}
C {lab_pin.sym} 4420 -400 0 1 {name=lf40 lab=vdd}
T {ncas filter R: regular-Vt gate on vss, near threshold at 1.2 V, some MOhm each} 4460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -280 0 0 {name=M39 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -310 0 1 {name=lf41 lab=ncf1}
C {lab_pin.sym} 4380 -280 0 0 {name=lf42 lab=vss}
C {lab_pin.sym} 4420 -250 0 1 {name=lf43 lab=ncas}
C {lab_pin.sym} 4420 -280 0 1 {name=lf44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=M40 L=20 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -130 0 1 {name=lf45 lab=vss}
C {lab_pin.sym} 4380 -100 0 0 {name=lf46 lab=ncas}
C {lab_pin.sym} 4420 -70 0 1 {name=lf47 lab=vss}
C {lab_pin.sym} 4420 -100 0 1 {name=lf48 lab=vss}
T {ncas capacitor to vss, 9 pF} 4460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -400 0 0 {name=M41 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 1 {name=lf49 lab=pcasu}
C {lab_pin.sym} 4780 -400 0 0 {name=lf50 lab=vss}
C {lab_pin.sym} 4820 -370 0 1 {name=lf51 lab=pcf1}
C {lab_pin.sym} 4820 -400 0 1 {name=lf52 lab=pcas}
T {pcas filter R: lvt, gate on vss, about 1 M each at 0.9 V} 4860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -280 0 0 {name=M42 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -310 0 1 {name=lf53 lab=pcf1}
C {lab_pin.sym} 4780 -280 0 0 {name=lf54 lab=vss}
C {lab_pin.sym} 4820 -250 0 1 {name=lf55 lab=pcf2}
C {lab_pin.sym} 4820 -280 0 1 {name=lf56 lab=pcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -160 0 0 {name=M43 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -190 0 1 {name=lf57 lab=pcf2}
C {lab_pin.sym} 4780 -160 0 0 {name=lf58 lab=vss}
C {lab_pin.sym} 4820 -130 0 1 {name=lf59 lab=pcf3}
C {lab_pin.sym} 4820 -160 0 1 {name=lf60 lab=pcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -40 0 0 {name=M44 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -70 0 1 {name=lf61 lab=pcf3}
C {lab_pin.sym} 4780 -40 0 0 {name=lf62 lab=vss}
C {lab_pin.sym} 4820 -10 0 1 {name=lf63 lab=pcas}
C {lab_pin.sym} 4820 -40 0 1 {name=lf64 lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} 4800 100 0 0 {name=M45 L=20 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 70 0 1 {name=lf65 lab=vss}
C {lab_pin.sym} 4780 100 0 0 {name=lf66 lab=pcas}
C {lab_pin.sym} 4820 130 0 1 {name=lf67 lab=vss}
C {lab_pin.sym} 4820 100 0 1 {name=lf68 lab=vss}
T {pcas capacitor to vss, 9 pF} 4860 80 0 0 0.2 0.2 {}
