v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=sho}
C {opin.sym} -300 -200 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=pb}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ob}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {source, 10 uA = 10 pb units: 10 fingers of W=4 L=2 (finger width = unit width, so the ratio holds)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=1 W=160 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=ob}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=sho}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=ob}
T {follower, well on source: no body effect; W=160, near weak inversion: out - sho moves little with
the pb current, and 160 um2 keeps its offset near 1 mV; L=1: gds small beside gm} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
T {park out at vss when off; minimum size, little load on out} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=enb}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=vdd}
T {inverter, minimum size; no static current} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=en}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=vss}
T {inverter, minimum size} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R1 W=0.69 L=42.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l21 lab=ob}
C {lab_pin.sym} 200 430 0 1 {name=l22 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l23 lab=vss}
T {20 k and C1: a 2.7 MHz low-pass (with the 1 pF load) after the follower; it carries no DC,
so the baseline stays, and it cuts the noise of the shaper OTA and of the follower above the band} 220 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l24 lab=out}
C {lab_pin.sym} 400 430 0 1 {name=l25 lab=vss}
T {2 pF: the output's kT/C with the load is 3 pF} 420 450 0 0 0.2 0.2 {}
