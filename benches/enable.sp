enable: a 2 us low glitch on en, then 25,000 e probes, 1 nA
* ------------------------------------------------------------------------------
* enable.sp: return after a glitch on en
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

* A 25,000 e charge gives the running gain, then en falls for t_low, then
* 25,000 e probes; the post reads these times from enable_params.txt. The run
* ends once the return is shown at the slowest corner. A start-up clamp that
* en re-arms holds the channel for its own time after en rises: t_end and the
* probes must then lie past the clamp's release.
.param t_ref=5u t_event=30u t_low=2u t_edge=10n
.param t_probe1=330u t_probe2=930u t_probe3=1230u t_probe4=1430u t_end=1500u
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
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p

* time points over the reference and each probe
Xg0 0 time_grid at={t_ref}
Xg1 0 time_grid at={t_probe1}
Xg2 0 time_grid at={t_probe2}
Xg3 0 time_grid at={t_probe3}
Xg4 0 time_grid at={t_probe4}

.save v(out) i(vs) v(in) v(en) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)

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
tran $&t_max $&t_end
wrdata enable.txt v(out) i(vs) v(in) v(en) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
.endc
.end
