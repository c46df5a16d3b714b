v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=pre}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=pz}
C {opin.sym} -400 -120 0 0 {name=p3 lab=sho}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=sfb}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vref_sh}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vtune}
C {ipin.sym} -400 40 0 0 {name=p7 lab=pb}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vss}
T {nb: spare, no NMOS mirror needed} -380 -10 0 0 0.2 0.2 {}
T {CR: C1 and R1} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=pre}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=pz}
T {9 units of 28.7 x 28.7: 15.0 pF, C1/C2 = 9.2} 30 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=pz}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
T {40.0k poly: R2's series poly / 9 less the 3k source;
(R1 + R1X // trim + 3k) C1 = R2 C2 when tuned} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1X W=0.69 L=60.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l75 lab=x1}
C {lab_pin.sym} 300 30 0 1 {name=l76 lab=sum}
C {lab_pin.sym} 280 0 0 0 {name=l77 lab=vss}
T {29.0k, R2X / 9: the poly the R1 trim shunts} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=MT1 L=3.80 W=1.25 nf=1 mult=9 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l67 lab=x1}
C {lab_pin.sym} 180 150 0 0 {name=l68 lab=vtune}
C {lab_pin.sym} 220 180 0 1 {name=l69 lab=sum}
C {lab_pin.sym} 220 150 0 1 {name=l70 lab=sum}
T {R1 trim: 9 units (R2 trim / 9) across R1X, triode on vtune;
on the sum side, where pz's step moves it least} 240 200 0 0 0.2 0.2 {}
T {RC: R2 // C2 (sfb to sum)} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.7 L=28.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l6 lab=sum}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=sfb}
T {1.62 pF, 2% short of a C1 unit: raises the gain by the 2% that
the drawn core's load on pz takes, centring it in its window; bottom plate on the driven side} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2A W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l8 lab=sfb}
C {lab_pin.sym} 600 30 0 1 {name=l9 lab=r2a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2B W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=r2a}
C {lab_pin.sym} 700 30 0 1 {name=l12 lab=r2b}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2C W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=r2b}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=r2c}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2D W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=r2c}
C {lab_pin.sym} 900 30 0 1 {name=l18 lab=r2d}
C {lab_pin.sym} 880 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2E W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l20 lab=r2d}
C {lab_pin.sym} 1000 30 0 1 {name=l21 lab=r2e}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R2F W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l23 lab=r2e}
C {lab_pin.sym} 1100 30 0 1 {name=l24 lab=x2}
C {lab_pin.sym} 1080 0 0 0 {name=l25 lab=vss}
T {6 x 65.2k poly = 391k in series, and R2X (261k) shunted by the trim: the tune
loop sets the shunt, so R2 is 391k plus up to 261k of poly; segments spread the
body capacitance} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=R2X0 W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 1 {name=l78 lab=x2}
C {lab_pin.sym} 1300 230 0 1 {name=l79 lab=r2x0}
C {lab_pin.sym} 1280 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R2X1 W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l81 lab=r2x0}
C {lab_pin.sym} 1400 230 0 1 {name=l82 lab=r2x1}
C {lab_pin.sym} 1380 200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R2X2 W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 1 {name=l84 lab=r2x1}
C {lab_pin.sym} 1500 230 0 1 {name=l85 lab=r2x2}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R2X3 W=0.69 L=135.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l87 lab=r2x2}
C {lab_pin.sym} 1600 230 0 1 {name=l88 lab=sum}
C {lab_pin.sym} 1580 200 0 0 {name=l89 lab=vss}
T {R2X: 4 x 65.2k = 261k: with the trim off, R2 still reaches its tuned
value at -40 C with low poly and slow transistors (3.5 segments left the tune
loop no poly to spare there); more would leave the trim carrying more current
under threshold at ff, -40 C} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MT2 L=3.80 W=1.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 1180 0 0 0 {name=l72 lab=vtune}
C {lab_pin.sym} 1220 30 0 1 {name=l73 lab=sum}
C {lab_pin.sym} 1220 0 0 1 {name=l74 lab=sum}
T {R2 trim: one unit W=1.25 L=3.8 across R2X, triode on vtune. A shunt, not a
series trim: it is strong where the poly runs high and nearly off where it runs
low and cold, so no corner has it carry R2's current under threshold. Body on
sum (isolated p-well), so vtune keeps 0.1 V or more of V_SD on ref_tune's MU5
at ss_hot with the unit half as strong; at the sum end, away from sho} 1240 40 0 0 0.2 0.2 {}
T {OTA: two-stage Miller, PMOS input} 0 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M7 L=2 W=4 nf=1 mult=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 20 430 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l29 lab=vdd}
T {tail 24 uA: 24 pb units (unit copies
keep the ratio exact); twice the pair's gm
halves the OTA's share of the noise} -100 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M1 L=1 W=120 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l31 lab=sum}
C {lab_pin.sym} 220 430 0 1 {name=l32 lab=d1}
C {lab_pin.sym} 220 400 0 1 {name=l33 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M2 L=1 W=120 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l35 lab=vref_sh}
C {lab_pin.sym} 420 430 0 1 {name=l36 lab=o1}
C {lab_pin.sym} 420 400 0 1 {name=l37 lab=tail}
T {input pair 120/1: weak inversion at 12 uA,
120 um2 against 1/f; n-well on tail} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M3 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l38 lab=d1}
C {lab_pin.sym} 180 600 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 220 630 0 1 {name=l40 lab=s3}
C {lab_pin.sym} 220 600 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M4 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l42 lab=o1}
C {lab_pin.sym} 380 600 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 420 630 0 1 {name=l44 lab=s4}
C {lab_pin.sym} 420 600 0 1 {name=l45 lab=vss}
T {mirror load 64/4 at 12 uA a side, VGS 0.63 V: d1 at 0.75 V keeps the pair
saturated at ff 85 C with the resistors high (crossings record, ff_rc_high)} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 720 0 0 {name=RD3 W=0.69 L=20.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 690 0 1 {name=l61 lab=s3}
C {lab_pin.sym} 240 750 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 720 0 0 {name=RD4 W=0.69 L=20.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 690 0 1 {name=l64 lab=s4}
C {lab_pin.sym} 440 750 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=l66 lab=vss}
T {10k degeneration (0.12 V):
load noise near 4kT/10k, 1/f suppressed} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M5 L=2 W=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 620 430 0 1 {name=l48 lab=sho}
C {lab_pin.sym} 620 400 0 1 {name=l49 lab=vdd}
T {output source 8 uA: 8 pb units} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M6 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l50 lab=sho}
C {lab_pin.sym} 580 600 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 620 630 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l53 lab=vss}
T {second stage 24/1: moderate inversion,
Vdsat 0.07 V lets sho reach 0.25 V} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RZ W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 1 {name=l54 lab=o1}
C {lab_pin.sym} 800 530 0 1 {name=l55 lab=cz}
C {lab_pin.sym} 780 500 0 0 {name=l56 lab=vss}
T {14.7k, above 1/gm of M6:
moves the Miller zero to the left} 820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l57 lab=cz}
C {lab_pin.sym} 1000 530 0 1 {name=l58 lab=sho}
T {1.37 pF: loop crossover 13 MHz, PM 68 deg at tt (stability bench);
the low-pass after the output follower cuts what lies above the band} 1020 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CL model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l59 lab=sho}
C {lab_pin.sym} 1200 530 0 1 {name=l60 lab=vss}
T {1.59 pF on sho: output stage noise
rolls off above gm6/CL (17 MHz)} 1220 560 0 0 0.2 0.2 {}
