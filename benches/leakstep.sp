leakstep: the sensor's leakage steps from 1 to 1.1 nA, then 25,000 e probes
* ------------------------------------------------------------------------------
* leakstep.sp: return after a step of leakage
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

* The operating point is the channel 10 ms after a clean power-up with en
* high ([spice] init of signoff/dowsefe.toml), where the startup bench reads
* the running gain at every corner; the post fails unless bias_gen's clamp has
* released and pg sits within 2 mV of pre_hi before the reference charge.
.param t_on=0
* A 25,000 e charge gives the running gain, then a second current source in
* the sensor adds 0.1 nA with edges of t_edge, then 25,000 e probes; the post
* reads these times from leakstep_params.txt.
.param t_ref={t_on+5u} t_event={t_on+30u} step=0.1n t_edge=100n
.param t_probe1={t_event+50u} t_probe2={t_event+150u} t_probe3={t_event+300u} t_end={t_event+350u}
* the largest time step, coarse on the slow return; 0.5 us let pre_hi wander
* off rest after the en glitch at ff_hot, where 0.25 and 0.1 us agree (enable bench)
.param t_max=0.2u

.csparam t_ref={t_ref}
.csparam t_event={t_event}
.csparam step={step}
.csparam t_probe1={t_probe1}
.csparam t_probe2={t_probe2}
.csparam t_probe3={t_probe3}
.csparam t_end={t_end}
.csparam t_max={t_max}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n q1=25000 t1={t_ref}
+ q3=25000 t3={t_probe1} q4=25000 t4={t_probe2} q5=25000 t5={t_probe3}
Istep in sens pulse(0 {step} {t_event} {t_edge} {t_edge} 1 2)
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p


* time points over the reference and each probe
Xg0 0 time_grid at={t_ref}
Xg1 0 time_grid at={t_probe1}
Xg2 0 time_grid at={t_probe2}
Xg3 0 time_grid at={t_probe3}

.save v(out) i(vs) v(in) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
* the start-up clamp of the feedback's gate divider and the divider node
.save v(xc.xopen.clamp) v(xc.xopen.xfb.pg)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "t_ref = $&t_ref" > leakstep_params.txt
echo "t_event = $&t_event" >> leakstep_params.txt
echo "step = $&step" >> leakstep_params.txt
echo "t_probe1 = $&t_probe1" >> leakstep_params.txt
echo "t_probe2 = $&t_probe2" >> leakstep_params.txt
echo "t_probe3 = $&t_probe3" >> leakstep_params.txt
tran $&t_max $&t_end
wrdata leakstep.txt v(out) i(vs) v(in) v(vdd) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh) v(xc.xopen.clamp) v(xc.xopen.xfb.pg)
.endc
.end
