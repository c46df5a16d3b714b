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
C {ipin.sym} -400 -240 0 0 {name=p8 lab=pb}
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
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=nsf}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {sink, 29 uA; W/L 1 keeps its gm at 0.1 mS, a third of M1's (its noise adds to the input)} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=pre_hi}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=fold}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
T {NMOS cascode, 4 uA} 60 -180 0 0 0.2 0.2 {}

T {load} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=M4 L=2 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=pbf}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=pc}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=vdd}
T {load source, 4 uA (5 pb units)} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=pc}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=pre_hi}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {PMOS cascode, 4 uA} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=cf}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=in}
T {Cf 0.31 pF: 1/Cf sets the charge gain} 40 290 0 0 0.2 0.2 {}

T {follower to the shaper, outside the Cf loop} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=M6 L=2 W=60 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -440 0 0 {name=l24 lab=pbf}
C {lab_pin.sym} 720 -410 0 1 {name=l25 lab=pre}
C {lab_pin.sym} 720 -440 0 1 {name=l26 lab=vdd}
T {follower source, 12 uA: C1 draws up to 2 uA through R1} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M7 L=0.35 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l27 lab=pre}
C {lab_pin.sym} 680 -300 0 0 {name=l29 lab=pre_hi}
C {lab_pin.sym} 720 -270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l31 lab=pre}
T {follower, well on source for gain near 1; wide and short: 1/gm about 3 kOhm in series with R1} 760 -320 0 0 0.2 0.2 {}

T {sink bias: replica and low-pass} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -40 0 0 {name=M8 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l33 lab=pbf}
C {lab_pin.sym} 720 -10 0 1 {name=l34 lab=nsr}
C {lab_pin.sym} 720 -40 0 1 {name=l35 lab=vdd}
T {1 uA into the replica} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M9 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l36 lab=nsr}
C {lab_pin.sym} 680 100 0 0 {name=l37 lab=nsr}
C {lab_pin.sym} 720 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l39 lab=vss}
T {sink replica, W/L 1/24 of M2's: about 29 uA in M2} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 240 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l40 lab=nsr}
C {lab_pin.sym} 680 240 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 270 0 1 {name=l42 lab=nr1}
C {lab_pin.sym} 720 240 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 360 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l44 lab=nr1}
C {lab_pin.sym} 680 360 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 720 390 0 1 {name=l46 lab=nr2}
C {lab_pin.sym} 720 360 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l48 lab=nr2}
C {lab_pin.sym} 680 480 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 720 510 0 1 {name=l50 lab=nsf}
C {lab_pin.sym} 720 480 0 1 {name=l51 lab=vdd}
T {M10-M12: weakly on, some MOhm each; with M13, M14 a pole near 20 kHz, so bias noise at 0.1-1 MHz stays off the sink} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=M13 L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 880 240 0 0 {name=l53 lab=nsf}
C {lab_pin.sym} 920 270 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=M14 L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 880 360 0 0 {name=l57 lab=nsf}
C {lab_pin.sym} 920 390 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 920 360 0 1 {name=l59 lab=vss}
T {gate capacitors, 3 pF each} 960 300 0 0 0.2 0.2 {}

T {pb low-pass for the load and follower sources} 1300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -40 0 0 {name=M15 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l60 lab=pb}
C {lab_pin.sym} 1280 -40 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1320 -10 0 1 {name=l62 lab=pr1}
C {lab_pin.sym} 1320 -40 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M16 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l64 lab=pr1}
C {lab_pin.sym} 1280 100 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1320 130 0 1 {name=l66 lab=pbf}
C {lab_pin.sym} 1320 100 0 1 {name=l67 lab=vdd}
T {M15, M16: near threshold, some MOhm each; pb noise would reach pre_hi through M4} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=M17 L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1280 240 0 0 {name=l69 lab=pbf}
C {lab_pin.sym} 1320 270 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1320 240 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=M18 L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1280 360 0 0 {name=l73 lab=pbf}
C {lab_pin.sym} 1320 390 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1320 360 0 1 {name=l75 lab=vss}
T {gate capacitors on pbf (inverted: pbf sits 1.2 V above vss)} 1360 300 0 0 0.2 0.2 {}
