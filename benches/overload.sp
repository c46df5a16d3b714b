overload: a 2,500,000 e charge, ten times full scale, then 25,000 e probes, 1 nA
* ------------------------------------------------------------------------------
* overload.sp: return after a tenfold overload
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

* The channel powers up in the run, as in the startup bench: en rises at
* t_en, bias_gen's clamp holds the feedback's divider shorted (pg on pre_hi)
* until 4.5 to 6 ms later, and the reference charge comes at t_on, where the
* startup bench reads the running gain at every corner. An operating point
* solved with en high is not used: Newton, gmin and source stepping fail on
* the divider node at some decks (enable, tt), and the 5 ms transient that
* then stands in leaves pg 10 to 385 mV off pre_hi, a gap its pA resistor
* takes seconds to close (doc/failures.md, failure 46).
.param t_en=10u t_on=9m
* A 25,000 e charge gives the running gain, then the overload, then 25,000 e
* probes; the post reads these times from overload_params.txt. The run ends
* once the return is shown at the slowest corner (ss_hot, about 0.8 ms).
.param t_ref={t_on+5u} t_event={t_on+30u} q_event=2.5meg
.param t_probe1={t_event+100u} t_probe2={t_event+300u} t_probe3={t_event+600u} t_probe4={t_event+900u}
.param t_end={t_event+1000u}
* the largest time step, coarse on the slow return; 0.5 us let pre_hi wander
* off rest after the en glitch at ff_hot, where 0.25 and 0.1 us agree (enable bench)
.param t_max=0.2u

.csparam t_ref={t_ref}
.csparam t_en={t_en}
.csparam t_event={t_event}
.csparam t_probe1={t_probe1}
.csparam t_probe2={t_probe2}
.csparam t_probe3={t_probe3}
.csparam t_probe4={t_probe4}
.csparam t_end={t_end}
.csparam t_max={t_max}

Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n q1=25000 t1={t_ref} q2={q_event} t2={t_event}
+ q3=25000 t3={t_probe1} q4=25000 t4={t_probe2} q5=25000 t5={t_probe3} q6=25000 t6={t_probe4}
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p


* time points over the reference and each probe
Xg0 0 time_grid at={t_ref}
Xg1 0 time_grid at={t_probe1}
Xg2 0 time_grid at={t_probe2}
Xg3 0 time_grid at={t_probe3}
Xg4 0 time_grid at={t_probe4}

.save v(out) i(vs) v(in) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
* the start-up clamp of the feedback's gate divider and the divider node
.save v(xc.xopen.clamp) v(xc.xopen.xfb.pg)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "t_ref = $&t_ref" > overload_params.txt
echo "t_en = $&t_en" >> overload_params.txt
echo "t_event = $&t_event" >> overload_params.txt
echo "t_probe1 = $&t_probe1" >> overload_params.txt
echo "t_probe2 = $&t_probe2" >> overload_params.txt
echo "t_probe3 = $&t_probe3" >> overload_params.txt
echo "t_probe4 = $&t_probe4" >> overload_params.txt
tran $&t_max $&t_end
wrdata overload.txt v(out) i(vs) v(in) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh) v(xc.xopen.clamp) v(xc.xopen.xfb.pg)
.endc
.end
