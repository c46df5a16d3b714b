stability: loop gain of the preamp, shaper and leakage loops by double injection
* ------------------------------------------------------------------------------
* stability.sp: return ratios of the three loops
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

* Each loop is opened at its split port in a channel of its own, the other
* loops closed. A voltage source in series and a current source into the
* split carry the injections (two ac runs); the return ratio follows from both.
.param vinj=1 iinj=0

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* preamp loop: cf side (Cf, pair, PZ replica) against pre_hi
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg
Xs1 in1 sens1 nip_sensor leak=1n
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en cf1 prehi1 lp1 lp1 sho1 sho1 vdd 0 dowsefe_open
Cl1 out1 0 1p
Vj1 cf1 prehi1 dc 0 ac {vinj}
Ij1 0 cf1 dc 0 ac {iinj}

* shaper loop: sfb (R2 // C2) against sho
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xs2 in2 sens2 nip_sensor leak=1n
Vs2 sens2 0 0
Xc2 in2 out2 ibias2 en prehi2 prehi2 lp2 lp2 sfb2 sho2 vdd 0 dowsefe_open
Cl2 out2 0 1p
Vj2 sfb2 sho2 dc 0 ac {vinj}
Ij2 0 sfb2 dc 0 ac {iinj}

* leakage loop: lpg (M11's gate) against lp
Ib3 0 ibias3 1u
Rb3 ibias3 0 100meg
Xs3 in3 sens3 nip_sensor leak=1n
Vs3 sens3 0 0
Xc3 in3 out3 ibias3 en prehi3 prehi3 lp3 lpg3 sho3 sho3 vdd 0 dowsefe_open
Cl3 out3 0 1p
Vj3 lpg3 lp3 dc 0 ac {vinj}
Ij3 0 lpg3 dc 0 ac {iinj}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
ac dec 20 0.1 1g
let tv_pre = -v(prehi1)/v(cf1)
let tv_sh = -v(sho2)/v(sfb2)
let tv_lk = -v(lp3)/v(lpg3)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 0.1 1g
let ti_pre = i(vj1)/(1 - i(vj1))
let ti_sh = i(vj2)/(1 - i(vj2))
let ti_lk = i(vj3)/(1 - i(vj3))
let t_pre = (ac1.tv_pre*ti_pre - 1)/(ac1.tv_pre + ti_pre + 2)
let t_sh = (ac1.tv_sh*ti_sh - 1)/(ac1.tv_sh + ti_sh + 2)
let t_lk = (ac1.tv_lk*ti_lk - 1)/(ac1.tv_lk + ti_lk + 2)
wrdata stability.txt t_pre t_sh t_lk
.endc
.end
