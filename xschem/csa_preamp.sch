v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_preamp: PMOS-input folded-cascode charge amplifier} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {opin.sym} -300 -440 0 0 {name=p2 lab=pre}
C {opin.sym} -300 -400 0 0 {name=p3 lab=pre_hi}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=cf}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p12 lab=nb}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=nsink}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=pb}
C {ipin.sym} -400 -220 0 0 {name=p11 lab=pbgate}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=ncas}
C {ipin.sym} -400 -160 0 0 {name=p10 lab=pcas}

T {input and fold} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=M1 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=fold}
C {lab_pin.sym} 20 -440 0 1 {name=l4 lab=vdd}
T {input, 25 uA: gm 0.27 mS, gate about 0.3 pF against 0.5 pF of sensor and Cf; lvt keeps in near vdd-0.6 for the pair's drain} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=fold}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=nsink}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {sink, 29 uA from nsink (bias_gen); W/L 1 keeps its gm at 0.1 mS, a third of M1's (its noise adds to the input)} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=pre_hi}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=fold}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
T {NMOS cascode, 5 uA} 60 -180 0 0 0.2 0.2 {}

T {load} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=M4 L=2 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=pbf}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=pc}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=vdd}
T {load source, 5 uA (5 pb units); 0.22 V of V_SD at ss_cold, see the headroom note} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=pc}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=pre_hi}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {PMOS cascode, 5 uA} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=in}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=cf}
T {Cf 0.31 pF: 1/Cf sets the charge gain; in on the top plate, which has a quarter of the bottom plate's capacitance to the substrate} 40 290 0 0 0.2 0.2 {}


T {follower to the shaper, outside the Cf loop} 700 -520 0 0 0.3 0.3 {}
T {Headroom at ss_cold (1.62 V), 1 nA and 250,000 e (pulses bench, 1 nA channel): pre_hi rests at vref_pre 1.02 V + 0.05 V of leakage offset = 1.07 V and peaks at 1.19 V (Q/Cf 0.116 V at cap high). Above it, from vdd: load M4 V_SD 0.22 V (0.10 V over V_dsat), set by R2 in bias_gen; cascode M5 0.22 V at the peak (0.13 V over V_dsat). Nothing else sits above pre_hi: the follower hangs below it, pre at 0.48 to 0.59 V, M6 with 1.03 V and its sink M7 with 0.48 V (0.40 V over V_dsat). Below pre_hi, the NMOS cascode M3 keeps 0.49 V.} 700 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -440 0 0 {name=M6 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 680 -440 0 0 {name=l102 lab=pre_hi}
C {lab_pin.sym} 720 -410 0 1 {name=l103 lab=pre}
C {lab_pin.sym} 720 -440 0 1 {name=l104 lab=pre}
T {follower: NMOS, pre = pre_hi - V_GS, so pre sits 0.4 V below pre_hi and nothing above pre_hi needs room; body on source (isolated p-well in deep n-well) for a flat gain near 0.98; 1/gm about 3.5 k at tt in series with R1 (the PMOS follower it replaces gave 4.7 k)} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M7 L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l105 lab=pre}
C {lab_pin.sym} 680 -300 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 720 -270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l108 lab=vss}
T {follower sink, 12 nb units (W=2 L=2 at 1 uA): 12 uA with 0.15 V of compliance; the high-overdrive nsink would need 0.5 V, more than pre has at 85 C} 760 -320 0 0 0.2 0.2 {}
T {pb low-pass for the load source} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -40 0 0 {name=M15 L=6 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l109 lab=pb}
C {lab_pin.sym} 680 -40 0 0 {name=l110 lab=pbgate}
C {lab_pin.sym} 720 -10 0 1 {name=l111 lab=pbf}
C {lab_pin.sym} 720 -40 0 1 {name=l112 lab=pbf}
T {filter R: gate on pbgate, the V_SG of bias_gen's 3 nA replica (W=1 L=2) at pb, so about 3 x 12 M at any corner; well on pbf; pb noise would reach pre_hi through M4} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=M17 L=20 W=20 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l114 lab=pbf}
C {lab_pin.sym} 720 130 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l116 lab=vdd}
T {pbf capacitors to vdd, 3 x W=20 L=20, about 5 pF; pbf and M4 move with vdd} 760 80 0 0 0.2 0.2 {}
