v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -800 0 0 {name=p1 lab=ibias}
C {ipin.sym} -1200 -760 0 0 {name=p2 lab=en}
C {ipin.sym} -1200 -720 0 0 {name=p3 lab=vref_sh}
C {opin.sym} -1200 -680 0 0 {name=p4 lab=vtune}
C {ipin.sym} -1200 -640 0 0 {name=p5 lab=vtg}
C {opin.sym} -1200 -600 0 0 {name=p6 lab=bgo}
C {ipin.sym} -1200 -560 0 0 {name=p7 lab=bgg}
C {opin.sym} -1200 -520 0 0 {name=p8 lab=rm}
C {ipin.sym} -1200 -480 0 0 {name=p9 lab=rmg}
C {iopin.sym} -1200 -440 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p11 lab=vss}
T {vtune/vtg, bgo/bgg and rm/rmg: driver and load side of each loop, joined in the channel} -1180 -340 0 0 0.2 0.2 {}
T {enable} -600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -800 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -770 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -620 -800 0 0 {name=l2 lab=en}
C {lab_pin.sym} -580 -830 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -800 0 1 {name=l4 lab=vdd}
T {inverter, minimum size} -560 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -600 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -630 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -620 -600 0 0 {name=l6 lab=en}
C {lab_pin.sym} -580 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -580 -600 0 1 {name=l8 lab=vss}
T {inverter, minimum size} -560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 0 0 {name=ME1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -620 -400 0 0 {name=l10 lab=en}
C {lab_pin.sym} -580 -370 0 1 {name=l11 lab=nbe}
C {lab_pin.sym} -580 -400 0 1 {name=l12 lab=vss}
T {pass: nbe = ibias when on} -560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l13 lab=nbe}
C {lab_pin.sym} -620 -200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} -580 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -580 -200 0 1 {name=l16 lab=vss}
T {nbe to vss when off} -560 -220 0 0 0.2 0.2 {}
T {bias: copies of the bench current (the ibias unit W=2 L=2, 1 uA)} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MREP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l17 lab=nr}
C {lab_pin.sym} -20 -800 0 0 {name=l18 lab=nbe}
C {lab_pin.sym} 20 -770 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l20 lab=vss}
T {replica current: the ibias unit, 1 uA} 40 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=MC L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l21 lab=pr}
C {lab_pin.sym} -20 -600 0 0 {name=l22 lab=vref_sh}
C {lab_pin.sym} 20 -570 0 1 {name=l23 lab=nr}
C {lab_pin.sym} 20 -600 0 1 {name=l24 lab=vss}
T {cascode on vref_sh: MREP sits at 0.2 V at every corner, so I_rep moves 3% p-p, not 7%} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=PD L=16 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l25 lab=pr}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=pr}
C {lab_pin.sym} 20 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=vdd}
T {diode of the replica current; also biases MT2 and MS1} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=POFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l29 lab=pr}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vdd}
T {pr to vdd when off, minimum size} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=PR L=16 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l33 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=pr}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vdd}
T {I_rep into the replica, copy of PD} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=tb}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=nbe}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=vss}
T {bandgap amplifier tail, about 0.3 uA} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=tu}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=nbe}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vss}
T {tune amplifier tail, about 60 nA: low gm keeps the crossover near 20 kHz} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU6 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vtune}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=nbe}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
T {tune output stage sink, about 0.12 uA} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MT2 L=16 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=tr}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=pr}
C {lab_pin.sym} 20 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
T {regulator tail, PD / 4, about 0.25 uA} 40 780 0 0 0.2 0.2 {}
T {bandgap: sum of Vbe/R1 and dVbe/R0, copied by P3 into R3} 600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=P1 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l53 lab=x}
C {lab_pin.sym} 580 -800 0 0 {name=l54 lab=bgg}
C {lab_pin.sym} 620 -830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 620 -800 0 1 {name=l56 lab=vdd}
T {core source, 0.4 uA; lvt leaves bgo room at ss_cold; 160 um2 for matching} 640 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=P2 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l57 lab=y}
C {lab_pin.sym} 580 -600 0 0 {name=l58 lab=bgg}
C {lab_pin.sym} 620 -630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l60 lab=vdd}
T {core source, matched to P1} 640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=P3 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l61 lab=c}
C {lab_pin.sym} 580 -400 0 0 {name=l62 lab=bgg}
C {lab_pin.sym} 620 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l64 lab=vdd}
T {output copy into R3: its mismatch to P1, P2 is V_REF mismatch} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 -200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l65 lab=x}
C {lab_pin.sym} 580 -200 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 620 -170 0 1 {name=l67 lab=vss}
T {unit emitter} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l68 lab=e2}
C {lab_pin.sym} 580 0 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l70 lab=vss}
T {8 emitters: dVbe = Vt ln 8, 54 mV at 27 C} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R0 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l71 lab=y}
C {lab_pin.sym} 600 230 0 1 {name=l72 lab=e2}
C {lab_pin.sym} 580 200 0 0 {name=l73 lab=vss}
T {dVbe / R0: PTAT part; length sets the TC} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MA1 L=8 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l74 lab=da}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=y}
C {lab_pin.sym} 620 430 0 1 {name=l76 lab=tb}
C {lab_pin.sym} 620 400 0 1 {name=l77 lab=vss}
T {amplifier pair: y non-inverting} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MA2 L=8 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l78 lab=bgo}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=x}
C {lab_pin.sym} 620 630 0 1 {name=l80 lab=tb}
C {lab_pin.sym} 620 600 0 1 {name=l81 lab=vss}
T {amplifier pair: x inverting} 640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MA3 L=20 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l82 lab=da}
C {lab_pin.sym} 580 800 0 0 {name=l83 lab=da}
C {lab_pin.sym} 620 770 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l85 lab=vdd}
T {load at the density of P1: balanced at bgo} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MA4 L=20 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l86 lab=bgo}
C {lab_pin.sym} 580 1000 0 0 {name=l87 lab=da}
C {lab_pin.sym} 620 970 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l89 lab=vdd}
T {load, matched to MA3} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CBG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l90 lab=bgo}
C {lab_pin.sym} 600 1230 0 1 {name=l91 lab=vdd}
T {with the gates of P1 to P3 (4 pF), the dominant pole of the bandgap loop} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l92 lab=bgo}
C {lab_pin.sym} 580 1400 0 0 {name=l93 lab=en}
C {lab_pin.sym} 620 1370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 620 1400 0 1 {name=l95 lab=vdd}
T {bgo to vdd when off, minimum size} 640 1380 0 0 0.2 0.2 {}
T {R1A, R1B: 15 segments each, about 3 MOhm: Vbe/R1 CTAT part. R1B 4% short: with the PNPs off x stays above y, so the amplifier leaves that state} 1000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -800 0 0 {name=R1A1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -830 0 1 {name=l96 lab=x}
C {lab_pin.sym} 1000 -770 0 1 {name=l97 lab=r1a1}
C {lab_pin.sym} 980 -800 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -700 0 0 {name=R1A2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -730 0 1 {name=l99 lab=r1a1}
C {lab_pin.sym} 1000 -670 0 1 {name=l100 lab=r1a2}
C {lab_pin.sym} 980 -700 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -600 0 0 {name=R1A3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -630 0 1 {name=l102 lab=r1a2}
C {lab_pin.sym} 1000 -570 0 1 {name=l103 lab=r1a3}
C {lab_pin.sym} 980 -600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=R1A4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -530 0 1 {name=l105 lab=r1a3}
C {lab_pin.sym} 1000 -470 0 1 {name=l106 lab=r1a4}
C {lab_pin.sym} 980 -500 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R1A5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l108 lab=r1a4}
C {lab_pin.sym} 1000 -370 0 1 {name=l109 lab=r1a5}
C {lab_pin.sym} 980 -400 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=R1A6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l111 lab=r1a5}
C {lab_pin.sym} 1000 -270 0 1 {name=l112 lab=r1a6}
C {lab_pin.sym} 980 -300 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=R1A7 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l114 lab=r1a6}
C {lab_pin.sym} 1000 -170 0 1 {name=l115 lab=r1a7}
C {lab_pin.sym} 980 -200 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=R1A8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l117 lab=r1a7}
C {lab_pin.sym} 1000 -70 0 1 {name=l118 lab=r1a8}
C {lab_pin.sym} 980 -100 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1A9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l120 lab=r1a8}
C {lab_pin.sym} 1000 30 0 1 {name=l121 lab=r1a9}
C {lab_pin.sym} 980 0 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=R1A10 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 1 {name=l123 lab=r1a9}
C {lab_pin.sym} 1000 130 0 1 {name=l124 lab=r1a10}
C {lab_pin.sym} 980 100 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R1A11 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l126 lab=r1a10}
C {lab_pin.sym} 1000 230 0 1 {name=l127 lab=r1a11}
C {lab_pin.sym} 980 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R1A12 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 1 {name=l129 lab=r1a11}
C {lab_pin.sym} 1000 330 0 1 {name=l130 lab=r1a12}
C {lab_pin.sym} 980 300 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R1A13 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 1 {name=l132 lab=r1a12}
C {lab_pin.sym} 1000 430 0 1 {name=l133 lab=r1a13}
C {lab_pin.sym} 980 400 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R1A14 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 1 {name=l135 lab=r1a13}
C {lab_pin.sym} 1000 530 0 1 {name=l136 lab=r1a14}
C {lab_pin.sym} 980 500 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R1A15 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l138 lab=r1a14}
C {lab_pin.sym} 1000 630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -800 0 0 {name=R1B1 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -830 0 1 {name=l141 lab=y}
C {lab_pin.sym} 1400 -770 0 1 {name=l142 lab=r1b1}
C {lab_pin.sym} 1380 -800 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -700 0 0 {name=R1B2 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -730 0 1 {name=l144 lab=r1b1}
C {lab_pin.sym} 1400 -670 0 1 {name=l145 lab=r1b2}
C {lab_pin.sym} 1380 -700 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -600 0 0 {name=R1B3 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 1 {name=l147 lab=r1b2}
C {lab_pin.sym} 1400 -570 0 1 {name=l148 lab=r1b3}
C {lab_pin.sym} 1380 -600 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -500 0 0 {name=R1B4 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -530 0 1 {name=l150 lab=r1b3}
C {lab_pin.sym} 1400 -470 0 1 {name=l151 lab=r1b4}
C {lab_pin.sym} 1380 -500 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=R1B5 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l153 lab=r1b4}
C {lab_pin.sym} 1400 -370 0 1 {name=l154 lab=r1b5}
C {lab_pin.sym} 1380 -400 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=R1B6 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l156 lab=r1b5}
C {lab_pin.sym} 1400 -270 0 1 {name=l157 lab=r1b6}
C {lab_pin.sym} 1380 -300 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=R1B7 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l159 lab=r1b6}
C {lab_pin.sym} 1400 -170 0 1 {name=l160 lab=r1b7}
C {lab_pin.sym} 1380 -200 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=R1B8 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l162 lab=r1b7}
C {lab_pin.sym} 1400 -70 0 1 {name=l163 lab=r1b8}
C {lab_pin.sym} 1380 -100 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R1B9 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l165 lab=r1b8}
C {lab_pin.sym} 1400 30 0 1 {name=l166 lab=r1b9}
C {lab_pin.sym} 1380 0 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=R1B10 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 70 0 1 {name=l168 lab=r1b9}
C {lab_pin.sym} 1400 130 0 1 {name=l169 lab=r1b10}
C {lab_pin.sym} 1380 100 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R1B11 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l171 lab=r1b10}
C {lab_pin.sym} 1400 230 0 1 {name=l172 lab=r1b11}
C {lab_pin.sym} 1380 200 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=R1B12 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 1 {name=l174 lab=r1b11}
C {lab_pin.sym} 1400 330 0 1 {name=l175 lab=r1b12}
C {lab_pin.sym} 1380 300 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R1B13 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l177 lab=r1b12}
C {lab_pin.sym} 1400 430 0 1 {name=l178 lab=r1b13}
C {lab_pin.sym} 1380 400 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=R1B14 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 1 {name=l180 lab=r1b13}
C {lab_pin.sym} 1400 530 0 1 {name=l181 lab=r1b14}
C {lab_pin.sym} 1380 500 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R1B15 W=0.35 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 1 {name=l183 lab=r1b14}
C {lab_pin.sym} 1400 630 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l185 lab=vss}
T {start-up: while x is low, MS3 pulls bgo down} 1800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 0 {name=MS1 L=16 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -770 0 1 {name=l186 lab=su}
C {lab_pin.sym} 1780 -800 0 0 {name=l187 lab=pr}
C {lab_pin.sym} 1820 -830 0 1 {name=l188 lab=s1}
C {lab_pin.sym} 1820 -800 0 1 {name=l189 lab=vdd}
T {weak pull-up: PD copy, two W=0.5 L=16 in series, about 60 nA} 1840 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=MS1B L=16 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l190 lab=s1}
C {lab_pin.sym} 1780 -600 0 0 {name=l191 lab=pr}
C {lab_pin.sym} 1820 -630 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1820 -600 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -400 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l194 lab=su}
C {lab_pin.sym} 1780 -400 0 0 {name=l195 lab=x}
C {lab_pin.sym} 1820 -370 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1820 -400 0 1 {name=l197 lab=vss}
T {x above 0.4 V: su low, start-up off} 1840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l198 lab=bgo}
C {lab_pin.sym} 1780 -200 0 0 {name=l199 lab=su}
C {lab_pin.sym} 1820 -170 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l201 lab=vss}
T {kick: bgo down while su is high} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l202 lab=su}
C {lab_pin.sym} 1780 0 0 0 {name=l203 lab=enb}
C {lab_pin.sym} 1820 30 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l205 lab=vss}
T {su to vss when off} 1840 -20 0 0 0.2 0.2 {}
T {replica: R2/4 (series poly, then R2X/4 shunted by 4 trim units); shunt split around m, which the regulator holds at vref_sh} 2200 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -800 0 0 {name=RP W=0.69 L=203.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -830 0 1 {name=l206 lab=a}
C {lab_pin.sym} 2200 -770 0 1 {name=l207 lab=xr}
C {lab_pin.sym} 2180 -800 0 0 {name=l208 lab=vss}
T {series poly of R2/4} 2240 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -600 0 0 {name=TA L=3.80 W=1.25 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l209 lab=xr}
C {lab_pin.sym} 2180 -600 0 0 {name=l210 lab=vtg}
C {lab_pin.sym} 2220 -570 0 1 {name=l211 lab=rm}
C {lab_pin.sym} 2220 -600 0 1 {name=l212 lab=rm}
T {trim, 8 units of the shaper trim in parallel across RXA, drain on the poly side; body on m as the shaper's on sum} 2240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -400 0 0 {name=TB L=3.80 W=1.25 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l213 lab=rm}
C {lab_pin.sym} 2180 -400 0 0 {name=l214 lab=vtg}
C {lab_pin.sym} 2220 -370 0 1 {name=l215 lab=b}
C {lab_pin.sym} 2220 -400 0 1 {name=l216 lab=rm}
T {trim, 8 units across RXB; TA and TB in series = 4 units} 2240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -600 0 0 {name=RXA W=0.69 L=67.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -630 0 1 {name=l290 lab=xr}
C {lab_pin.sym} 2400 -570 0 1 {name=l291 lab=rm}
C {lab_pin.sym} 2380 -600 0 0 {name=l292 lab=vss}
T {R2X/8, shunted by TA} 2420 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 0 {name=RXB W=0.69 L=67.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -430 0 1 {name=l293 lab=rm}
C {lab_pin.sym} 2400 -370 0 1 {name=l294 lab=b}
C {lab_pin.sym} 2380 -400 0 0 {name=l295 lab=vss}
T {R2X/8, shunted by TB; RXA and RXB keep m on a DC path with the trims off} 2420 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R3 W=0.35 L=263.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l221 lab=c}
C {lab_pin.sym} 2200 30 0 1 {name=l222 lab=b}
C {lab_pin.sym} 2180 0 0 0 {name=l223 lab=vss}
T {V_REF = I(P3) R3 across c and b, 116 mV: with the replica it sets R2 at 502k,
so that peaking sits midway in its 0.8 to 1.2 us window (pulses bench, crossings record)} 2240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MU1 L=8 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l224 lab=du}
C {lab_pin.sym} 2180 200 0 0 {name=l225 lab=c}
C {lab_pin.sym} 2220 230 0 1 {name=l226 lab=tu}
C {lab_pin.sym} 2220 200 0 1 {name=l227 lab=vss}
T {tune pair: c} 2240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=MU2 L=8 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l228 lab=u1}
C {lab_pin.sym} 2180 400 0 0 {name=l229 lab=a}
C {lab_pin.sym} 2220 430 0 1 {name=l230 lab=tu}
C {lab_pin.sym} 2220 400 0 1 {name=l231 lab=vss}
T {tune pair: a} 2240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=MU3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=l232 lab=du}
C {lab_pin.sym} 2180 600 0 0 {name=l233 lab=du}
C {lab_pin.sym} 2220 570 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 2220 600 0 1 {name=l235 lab=vdd}
T {load} 2240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=MU4 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 830 0 1 {name=l236 lab=u1}
C {lab_pin.sym} 2180 800 0 0 {name=l237 lab=du}
C {lab_pin.sym} 2220 770 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 2220 800 0 1 {name=l239 lab=vdd}
T {load, matched to MU3} 2240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=MU5 L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 1 {name=l240 lab=vtune}
C {lab_pin.sym} 2180 1000 0 0 {name=l241 lab=u1}
C {lab_pin.sym} 2220 970 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 2220 1000 0 1 {name=l243 lab=vdd}
T {output stage, twice the density of MU3 (0.12 uA)} 2240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=CU model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 1 {name=l244 lab=vtune}
C {lab_pin.sym} 2200 1230 0 1 {name=l245 lab=u1}
T {Miller capacitor of the tune amplifier} 2240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=MTOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l246 lab=vtune}
C {lab_pin.sym} 2180 1400 0 0 {name=l247 lab=enb}
C {lab_pin.sym} 2220 1430 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2220 1400 0 1 {name=l249 lab=vss}
T {vtune toward vss when off (trims open); MU5 stays on with en low and holds vtune near 60 mV against it} 2240 1380 0 0 0.2 0.2 {}
T {regulator: holds m at vref_sh by the sink at b} 2800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -800 0 0 {name=MR1 L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -770 0 1 {name=l250 lab=dr}
C {lab_pin.sym} 2780 -800 0 0 {name=l251 lab=rmg}
C {lab_pin.sym} 2820 -830 0 1 {name=l252 lab=tr}
C {lab_pin.sym} 2820 -800 0 1 {name=l253 lab=tr}
T {pair: m (through rmg) non-inverting; W L 64 um2 for offset} 2840 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=MR2 L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -570 0 1 {name=l254 lab=rgo}
C {lab_pin.sym} 2780 -600 0 0 {name=l255 lab=vref_sh}
C {lab_pin.sym} 2820 -630 0 1 {name=l256 lab=tr}
C {lab_pin.sym} 2820 -600 0 1 {name=l257 lab=tr}
T {pair: vref_sh} 2840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=MR3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=l258 lab=dr}
C {lab_pin.sym} 2780 -400 0 0 {name=l259 lab=dr}
C {lab_pin.sym} 2820 -370 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 2820 -400 0 1 {name=l261 lab=vss}
T {load} 2840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MR4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l262 lab=rgo}
C {lab_pin.sym} 2780 -200 0 0 {name=l263 lab=dr}
C {lab_pin.sym} 2820 -170 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l265 lab=vss}
T {load, matched to MR3} 2840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=NB L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l266 lab=b}
C {lab_pin.sym} 2780 0 0 0 {name=l267 lab=rgo}
C {lab_pin.sym} 2820 30 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l269 lab=vss}
T {sink of I_rep + I(P3), near the density of MR3} 2840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 1 {name=l270 lab=rgo}
C {lab_pin.sym} 2800 230 0 1 {name=l271 lab=b}
T {Miller capacitor of the regulator} 2840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MGOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l272 lab=rgo}
C {lab_pin.sym} 2780 400 0 0 {name=l273 lab=enb}
C {lab_pin.sym} 2820 430 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l275 lab=vss}
T {rgo to vss when off} 2840 380 0 0 0.2 0.2 {}
