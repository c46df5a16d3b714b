linear: the feedback pair's transconductance at full scale against rest, 1 nA
* ------------------------------------------------------------------------------
* linear.sp: feedback linear range at full scale plus 1 nA
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

* A running channel gives the rest levels and the full-scale step of pre_hi.
* A second feedback block, held at those levels with its low-pass open, has
* its pre_hi ramped slowly from that rest point upward while `in` is held at
* rest. The ramp starts at rest, since a gate coupled through a capacitor
* would keep any jump at its start as an offset. The post checks the step
* against Q/Cf (Cf from the run's netlist and the kit's MIM parameters) and
* the ramp's start against the running channel's rest.

* charge time, ramp height above rest and its length
.param t_charge=5u ramp=0.3 t_hold=20u t_ramp=400u
.csparam t_charge={t_charge}
.csparam t_step_end={t_charge+7u}
.csparam t_rest={t_charge-0.1u}
.csparam t_hold={t_hold}
.csparam t_ramp_end={t_hold+t_ramp}
.csparam ramp={ramp}
* the kit's MIM capacitance per area (F/um2) and edge growth (m) at this corner
.csparam mim_area={sw_cap_mim_ca}
.csparam mim_edge={sw_cap_mim_dw}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* running channel, 250,000 e
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg
Xs1 in1 sens1 nip_sensor leak=1n q1=250000 t1={t_charge}
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en vdd 0 dowsefe_channel
Cl1 out1 0 1p

* held feedback: its own bias block, `in` held, pre_hi ramped, the low-pass held
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xb2 ibias2 en nb2 nsink2 pb2 pbgate2 ncas2 pcas2 vrefpre2 vrefsh2 ik2 clamp2 vdd 0 bias_gen
Xf2 in2 gate2 vrefpre2 ik2 clamp2 lp2 low2 pz2 vdd 0 krum_fb
Vhold in2 0 dc 1
Vgate gate2 0 dc 1 pwl(0 1 1 1)
Vlow low2 0 dc 1
Vsum pz2 vrefsh2 dc 0

.save v(xc1.pre_hi) v(in1) v(out1) v(xc1.sho) v(xc1.lp) v(xc1.xopen.vref_pre) v(xc1.xopen.vref_sh) v(vdd)
.save v(gate2) i(vhold)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "t_charge = $&t_charge" > linear_params.txt
echo "mim_area = $&mim_area" >> linear_params.txt
echo "mim_edge = $&mim_edge" >> linear_params.txt
echo "ramp = $&ramp" >> linear_params.txt
* the running channel: quiet before the charge, then the step. Its rest is
* read from this run just before the charge, not from a separate op, which
* can settle the channel elsewhere than its transient does
tran 5n $&t_step_end
wrdata linear_step.txt v(xc1.pre_hi) v(in1) v(out1) v(xc1.sho) v(xc1.xopen.vref_pre) v(xc1.xopen.vref_sh) v(vdd)
meas tran rest_in find v(in1) at=$&t_rest
meas tran rest_gate find v(xc1.pre_hi) at=$&t_rest
meas tran rest_low find v(xc1.lp) at=$&t_rest
let high = rest_gate + ramp
alter vhold dc = $&rest_in
alter vlow dc = $&rest_low
alter @vgate[pwl] = [ 0 $&rest_gate $&t_hold $&rest_gate $&t_ramp_end $&high ]
* the held block alone sets its op here; the running channel is not read again
tran 0.1u $&t_ramp_end $&t_hold
wrdata linear.txt v(gate2) i(vhold)
.endc
.end
