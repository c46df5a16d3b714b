stability: loop gain of the preamp, shaper, leakage and tune loops by double injection
* ------------------------------------------------------------------------------
* stability.sp: return ratios of the channel's loops
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

* Each loop is opened at its split port in a channel of its own, the other
* loops closed. A voltage source in series and a current source into the
* split carry the injections (two ac runs); the return ratio follows from both.
.param vinj=1 iinj=0
* the kit's MIM capacitance per area (F/um2) and edge growth (m) at this corner,
* for the feedback's gate divider CA
.csparam mim_area={sw_cap_mim_ca}
.csparam mim_edge={sw_cap_mim_dw}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* preamp loop: cf side (Cf, pair, PZ replica) against pre_hi
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg
Xs1 in1 sens1 nip_sensor leak=1n
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en cf1 prehi1 lp1 lp1 sho1 sho1 vt1 vt1 bg1 bg1 rr1 rr1 vdd 0 dowsefe_open
Cl1 out1 0 1p
Vj1 cf1 prehi1 dc 0 ac {vinj}
Ij1 0 cf1 dc 0 ac {iinj}

* shaper loop: sfb (R2 // C2) against sho
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xs2 in2 sens2 nip_sensor leak=1n
Vs2 sens2 0 0
Xc2 in2 out2 ibias2 en prehi2 prehi2 lp2 lp2 sfb2 sho2 vt2 vt2 bg2 bg2 rr2 rr2 vdd 0 dowsefe_open
Cl2 out2 0 1p
Vj2 sfb2 sho2 dc 0 ac {vinj}
Ij2 0 sfb2 dc 0 ac {iinj}

* leakage loop: lpg (M11's gate) against lp
Ib3 0 ibias3 1u
Rb3 ibias3 0 100meg
Xs3 in3 sens3 nip_sensor leak=1n
Vs3 sens3 0 0
Xc3 in3 out3 ibias3 en prehi3 prehi3 lp3 lpg3 sho3 sho3 vt3 vt3 bg3 bg3 rr3 rr3 vdd 0 dowsefe_open
Cl3 out3 0 1p
Vj3 lpg3 lp3 dc 0 ac {vinj}
Ij3 0 lpg3 dc 0 ac {iinj}

* tune loop: vtg (replica and shaper trim gates) against vtune
Ib4 0 ibias4 1u
Rb4 ibias4 0 100meg
Xs4 in4 sens4 nip_sensor leak=1n
Vs4 sens4 0 0
Xc4 in4 out4 ibias4 en prehi4 prehi4 lp4 lp4 sho4 sho4 vtg4 vtune4 bg4 bg4 rr4 rr4 vdd 0 dowsefe_open
Cl4 out4 0 1p
Vj4 vtg4 vtune4 dc 0 ac {vinj}
Ij4 0 vtg4 dc 0 ac {iinj}

* bandgap amplifier in ref_tune: bgg (core source gates) against bgo
Ib5 0 ibias5 1u
Rb5 ibias5 0 100meg
Xs5 in5 sens5 nip_sensor leak=1n
Vs5 sens5 0 0
Xc5 in5 out5 ibias5 en prehi5 prehi5 lp5 lp5 sho5 sho5 vt5 vt5 bgg5 bgo5 rr5 rr5 vdd 0 dowsefe_open
Cl5 out5 0 1p
Vj5 bgg5 bgo5 dc 0 ac {vinj}
Ij5 0 bgg5 dc 0 ac {iinj}

* replica regulator in ref_tune: rmg (regulator input) against rm (replica midpoint)
Ib6 0 ibias6 1u
Rb6 ibias6 0 100meg
Xs6 in6 sens6 nip_sensor leak=1n
Vs6 sens6 0 0
Xc6 in6 out6 ibias6 en prehi6 prehi6 lp6 lp6 sho6 sho6 vt6 vt6 bg6 bg6 rmg6 rm6 vdd 0 dowsefe_open
Cl6 out6 0 1p
Vj6 rmg6 rm6 dc 0 ac {vinj}
Ij6 0 rmg6 dc 0 ac {iinj}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
* the operating point that both ac runs solve (one DC circuit): every channel's rest levels
op
wrdata stability_op.txt v(vdd)
+ v(in1) v(out1) v(prehi1) v(sho1) v(xc1.vref_pre) v(xc1.vref_sh)
+ v(in2) v(out2) v(prehi2) v(sho2) v(xc2.vref_pre) v(xc2.vref_sh)
+ v(in3) v(out3) v(prehi3) v(sho3) v(xc3.vref_pre) v(xc3.vref_sh)
+ v(in4) v(out4) v(prehi4) v(sho4) v(xc4.vref_pre) v(xc4.vref_sh)
+ v(in5) v(out5) v(prehi5) v(sho5) v(xc5.vref_pre) v(xc5.vref_sh)
+ v(in6) v(out6) v(prehi6) v(sho6) v(xc6.vref_pre) v(xc6.vref_sh)
ac dec 20 0.1 1g
let tv_pre = -v(prehi1)/v(cf1)
let tv_sh = -v(sho2)/v(sfb2)
let tv_lk = -v(lp3)/v(lpg3)
let tv_tune = -v(vtune4)/v(vtg4)
let tv_bg = -v(bgo5)/v(bgg5)
let tv_reg = -v(rm6)/v(rmg6)
* the feedback's gate divider in the first channel: pg against krum_fb's pre_hi (cf1)
let div_pg = v(xc1.xfb.pg)/v(cf1)
wrdata stability_div.txt div_pg
echo "mim_area = $&mim_area" > stability_params.txt
echo "mim_edge = $&mim_edge" >> stability_params.txt
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 0.1 1g
let ti_pre = i(vj1)/(1 - i(vj1))
let ti_sh = i(vj2)/(1 - i(vj2))
let ti_lk = i(vj3)/(1 - i(vj3))
let ti_tune = i(vj4)/(1 - i(vj4))
let ti_bg = i(vj5)/(1 - i(vj5))
let ti_reg = i(vj6)/(1 - i(vj6))
let t_pre = (ac1.tv_pre*ti_pre - 1)/(ac1.tv_pre + ti_pre + 2)
let t_sh = (ac1.tv_sh*ti_sh - 1)/(ac1.tv_sh + ti_sh + 2)
let t_lk = (ac1.tv_lk*ti_lk - 1)/(ac1.tv_lk + ti_lk + 2)
let t_tune = (ac1.tv_tune*ti_tune - 1)/(ac1.tv_tune + ti_tune + 2)
let t_bg = (ac1.tv_bg*ti_bg - 1)/(ac1.tv_bg + ti_bg + 2)
let t_reg = (ac1.tv_reg*ti_reg - 1)/(ac1.tv_reg + ti_reg + 2)
wrdata stability.txt t_pre t_sh t_lk t_tune t_bg t_reg
.endc
.end
