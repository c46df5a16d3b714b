enable: a 2 us low glitch on en, then 25,000 e probes, 1 nA
* ------------------------------------------------------------------------------
* enable.sp: return after a glitch on en
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

* The operating point is the channel 10 ms after a clean power-up with en
* high ([spice] init of signoff/dowsefe.toml), where the startup bench reads
* the running gain at every corner; the post fails unless bias_gen's clamp has
* released and pg sits within 2 mV of pre_hi before the reference charge.
.param t_on=0

* A 25,000 e charge gives the running gain, then en falls for t_low, then
* 25,000 e probes; the post reads these times from enable_params.txt.
* The glitch resets bias_gen's delay: its clamp output rises with en low and
* shorts the feedback's gate divider (pg to pre_hi) until it releases some
* 4.5 to 6 ms after en rises again (startup bench, every corner). Probes 1 to
* 3 fall in the return with the divider shorted; probe 4 falls after the
* release at the fast corners and before it at the slow ones; probes 5 and 6
* fall after it at every corner, 5 some 0.5 ms after it at ss_cold, in the
* dip of pre_hi that the release leaves. The run ends 100 us after probe 6.
*
* While en is low, bias_gen turns every bias it makes off (ref_tune's tuning
* output stays on): the preamp's sinks stop,
* so pre_hi goes to the supply, and `in`, tied to pre_hi through Cf and to
* nothing that conducts, follows it by Cf's share of its capacitance: from
* rest (1.208 V at tt) to 1.610 V by the end of the 2 us, then back within
* 10 mV of rest 70 us after en rises and within 1 mV by 2 ms (tt; post:
* in_low_max_v, in_low_end_v). Per
* corner, rest to highest: tt 1.208 to 1.610 V, ss_cold 0.824 to 1.128 V,
* ss_hot 1.027 to 1.344 V, ff_hot 1.577 to 2.051 V, ff_rc_high 1.573 to
* 2.077 V, 70 to 100 mV over the 1.98 V supply at the fast corners (enable
* bench, schematic). out falls to vss meanwhile.
.param t_ref={t_on+5u} t_event={t_on+30u} t_low=2u t_edge=10n
.param t_probe1={t_event+300u} t_probe2={t_event+900u} t_probe3={t_event+1400u} t_probe4={t_event+4970u}
.param t_probe5={t_event+6470u} t_probe6={t_event+7370u} t_end={t_event+7470u}
* the largest time step, coarse on the slow return; 0.5 us let pre_hi wander
* off rest after the en glitch at ff_hot, where 0.25 and 0.1 us agree (enable bench)
.param t_max=0.2u

.csparam t_ref={t_ref}
.csparam t_event={t_event}
.csparam t_event_end={t_event+t_edge+t_low}
.csparam t_probe1={t_probe1}
.csparam t_probe2={t_probe2}
.csparam t_probe3={t_probe3}
.csparam t_probe4={t_probe4}
.csparam t_probe5={t_probe5}
.csparam t_probe6={t_probe6}
.csparam t_end={t_end}
.csparam t_max={t_max}

Vdd vdd 0 {vdd}
* enable through a driver's resistance: low from t_event for t_low
Ven en_src 0 pwl(0 {vdd} {t_event} {vdd} {t_event+t_edge} 0 {t_event+t_edge+t_low} 0
+ {t_event+2*t_edge+t_low} {vdd})
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n q1=25000 t1={t_ref}
+ q3=25000 t3={t_probe1} q4=25000 t4={t_probe2} q5=25000 t5={t_probe3} q6=25000 t6={t_probe4}
+ q7=25000 t7={t_probe5} q8=25000 t8={t_probe6}
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p


* time points over the reference and each probe
Xg0 0 time_grid at={t_ref}
Xg1 0 time_grid at={t_probe1}
Xg2 0 time_grid at={t_probe2}
Xg3 0 time_grid at={t_probe3}
Xg4 0 time_grid at={t_probe4}
Xg5 0 time_grid at={t_probe5}
Xg6 0 time_grid at={t_probe6}

.save v(out) i(vs) v(in) v(en) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
* the start-up clamp of the feedback's gate divider and the divider node
.save v(xc.xopen.clamp) v(xc.xopen.xfb.pg)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "t_ref = $&t_ref" > enable_params.txt
echo "t_event = $&t_event" >> enable_params.txt
echo "t_event_end = $&t_event_end" >> enable_params.txt
echo "t_probe1 = $&t_probe1" >> enable_params.txt
echo "t_probe2 = $&t_probe2" >> enable_params.txt
echo "t_probe3 = $&t_probe3" >> enable_params.txt
echo "t_probe4 = $&t_probe4" >> enable_params.txt
echo "t_probe5 = $&t_probe5" >> enable_params.txt
echo "t_probe6 = $&t_probe6" >> enable_params.txt
tran $&t_max $&t_end
wrdata enable.txt v(out) i(vs) v(in) v(en) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh) v(xc.xopen.clamp) v(xc.xopen.xfb.pg)
.endc
.end
