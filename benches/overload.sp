overload: a 2,500,000 e charge, ten times full scale, then 25,000 e probes, 1 nA
* ------------------------------------------------------------------------------
* overload.sp: return after a tenfold overload
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

* The operating point is the channel 10 ms after a clean power-up with en
* high ([spice] init of signoff/dowsefe.toml), where the startup bench reads
* the running gain at every corner; the post fails unless bias_gen's clamp has
* released and pg sits within 2 mV of pre_hi before the reference charge.
.param t_on=0
* A 25,000 e charge gives the running gain, then the overload, then 25,000 e
* probes every 150 us; the post reads these times from overload_params.txt.
* out returns to its baseline while pre_hi still sits at the supply (within
* 2 mV at tt, ss_hot, ff_hot and ff_rc_high), so the probes also give the
* gain's own return, which came with pre_hi 213 to 617 mV above rest, 300 to
* 750 us after the overload (this bench in the CI run of commit b0e058f).
.param t_ref={t_on+5u} t_event={t_on+30u} q_event=2.5meg
.param t_probe1={t_event+150u} t_probe2={t_event+300u} t_probe3={t_event+450u} t_probe4={t_event+600u}
.param t_probe5={t_event+750u} t_probe6={t_event+900u} t_probe7={t_event+1000u}
* the gain row judges the probes from t_gain on (0.9 ms after the overload)
.param t_gain={t_event+900u} t_end={t_event+1100u}
* the largest time step, coarse on the slow return; 0.5 us let pre_hi wander
* off rest after the en glitch at ff_hot, where 0.25 and 0.1 us agree (enable bench)
.param t_max=0.2u

.csparam t_ref={t_ref}
.csparam t_event={t_event}
.csparam t_probe1={t_probe1}
.csparam t_probe2={t_probe2}
.csparam t_probe3={t_probe3}
.csparam t_probe4={t_probe4}
.csparam t_probe5={t_probe5}
.csparam t_probe6={t_probe6}
.csparam t_probe7={t_probe7}
.csparam t_gain={t_gain}
.csparam t_end={t_end}
.csparam t_max={t_max}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n q1=25000 t1={t_ref} q2={q_event} t2={t_event}
+ q3=25000 t3={t_probe1} q4=25000 t4={t_probe2} q5=25000 t5={t_probe3} q6=25000 t6={t_probe4}
+ q7=25000 t7={t_probe5} q8=25000 t8={t_probe6} q9=25000 t9={t_probe7}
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
Xg7 0 time_grid at={t_probe7}

.save v(out) i(vs) v(in) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
* the start-up clamp of the feedback's gate divider and the divider node
.save v(xc.xopen.clamp) v(xc.xopen.xfb.pg)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "t_ref = $&t_ref" > overload_params.txt
echo "t_event = $&t_event" >> overload_params.txt
echo "t_probe1 = $&t_probe1" >> overload_params.txt
echo "t_probe2 = $&t_probe2" >> overload_params.txt
echo "t_probe3 = $&t_probe3" >> overload_params.txt
echo "t_probe4 = $&t_probe4" >> overload_params.txt
echo "t_probe5 = $&t_probe5" >> overload_params.txt
echo "t_probe6 = $&t_probe6" >> overload_params.txt
echo "t_probe7 = $&t_probe7" >> overload_params.txt
echo "t_gain = $&t_gain" >> overload_params.txt
tran $&t_max $&t_end
wrdata overload.txt v(out) i(vs) v(in) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh) v(xc.xopen.clamp) v(xc.xopen.xfb.pg)
.endc
.end
