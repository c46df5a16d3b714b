mismatch: gain, baseline and PZ residual of one mismatch sample, 1 nA of leakage
* ------------------------------------------------------------------------------
* mismatch.sp: one mismatch sample
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n q1=25000 t1=5u q2=250000 t2=25u
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p

* Time points every 20 ns over each charge's first 3 us (spice/time_grid.spice)
* and steps of up to 0.2 us elsewhere: the peak agrees with a run of 20 ns
* steps to 0.02% (overload bench), at a tenth of the steps of 10 ns throughout.
Xg1 0 time_grid at=5u
Xg2 0 time_grid at=25u

.save v(out) i(vs) v(xc.sho) v(xc.pre_hi) v(xc.xopen.vref_sh) v(xc.xopen.vref_pre) v(in) v(vdd)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 0.2u 80u
wrdata mismatch.txt v(out) i(vs) v(xc.sho) v(xc.pre_hi) v(xc.xopen.vref_sh) v(xc.xopen.vref_pre) v(in) v(vdd)
.endc
.end
