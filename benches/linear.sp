linear: the feedback pair's transconductance at full scale against rest, 1 nA
* ------------------------------------------------------------------------------
* linear.sp: feedback linear range at full scale plus 1 nA
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

* A running channel gives the rest levels and the full-scale step of pre_hi.
* A second feedback block, held at those levels with its low-pass open, has
* the pair's gate ramped slowly over that step while `in` is held at rest.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* running channel, 250,000 e at 1 us
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg
Xs1 in1 sens1 nip_sensor leak=1n q1=250000 t1=1u
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en vdd 0 dowsefe_channel
Cl1 out1 0 1p

* held feedback: its own bias block, `in` held, the gate swept, the low-pass held
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xb2 ibias2 en nb2 nsink2 pb2 pbgate2 ncas2 pcas2 vrefpre2 vrefsh2 ik2 clamp2 vdd 0 bias_gen
Xf2 in2 gate2 vrefpre2 ik2 0 lp2 low2 pz2 vdd 0 krum_fb
Vhold in2 0 dc 1
Vgate gate2 0 dc 1 pwl(0 1 1 1)
Vlow low2 0 dc 1
Vsum pz2 vrefsh2 dc 0

.save v(xc1.pre_hi) v(in1) v(xc1.lp) v(gate2) i(vhold)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
op
let rest_in = v(in1)
let rest_gate = v(xc1.pre_hi)
let rest_low = v(xc1.lp)
alter vhold dc = $&rest_in
alter vgate dc = $&rest_gate
alter vlow dc = $&rest_low
let low = rest_gate - 0.05
let high = rest_gate + 0.35
tran 2n 4u
wrdata linear_step.txt v(xc1.pre_hi)
alter @vgate[pwl] = [ 0 $&op1.low 20u $&op1.low 420u $&op1.high ]
tran 0.1u 420u 20u
wrdata linear.txt v(gate2) i(vhold)
.endc
.end
