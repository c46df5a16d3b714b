mismatch: gain, baseline and PZ residual of one mismatch sample, 1 nA of leakage
* ------------------------------------------------------------------------------
* mismatch.sp: one mismatch sample
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n q1=25000 t1=5u q2=250000 t2=25u
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p

.save v(out) i(vs) v(xc.sho) v(xc.pre_hi) v(xc.xopen.vref_sh) v(xc.xopen.vref_pre) v(in) v(vdd)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 10n 80u
wrdata mismatch.txt v(out) i(vs) v(xc.sho) v(xc.pre_hi) v(xc.xopen.vref_sh) v(xc.xopen.vref_pre) v(in) v(vdd)
.endc
.end
