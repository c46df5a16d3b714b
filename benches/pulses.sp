pulses: 1,000, 25,000 and 250,000 e at 5, 45 and 85 us, with 0 and 1 nA of leakage
* ------------------------------------------------------------------------------
* pulses.sp: three charges, 0 and 1 nA
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

Vdd vdd 0 {vdd}

* enable through a driver's resistance; bias current through 100 MOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib0 0 ibias0 1u
Rb0 ibias0 0 100meg
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg

* channel 0: no leakage; channel 1: 1 nA
Xs0 in0 sens0 nip_sensor leak=0 q1=1000 q2=25000 q3=250000
Vs0 sens0 0 0
Xc0 in0 out0 ibias0 en vdd 0 dowsefe_channel
Cl0 out0 0 1p
Xs1 in1 sens1 nip_sensor leak=1n q1=1000 q2=25000 q3=250000
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en vdd 0 dowsefe_channel
Cl1 out1 0 1p

* Time points every 20 ns over each charge's first 3 us (spice/time_grid.spice)
* and steps of up to 0.2 us elsewhere: the peak agrees with a run of 20 ns
* steps to 0.02% (overload bench), at a tenth of the steps of 10 ns throughout.
Xg1 0 time_grid at=5u
Xg2 0 time_grid at=45u
Xg3 0 time_grid at=85u

* device terminals of the 1 nA channel for the headroom figures
.save v(out0) v(out1) v(xc0.pre_hi) v(xc1.pre_hi) v(in0) v(in1) i(vs1) v(xc1.xopen.pre)
.save v(xc1.xopen.xfb.s2) v(xc1.xopen.xfb.n4) v(xc1.xopen.xfb.tail) v(xc1.lp)
.save v(vdd) v(xc1.xopen.xpre.pc) v(xc1.xopen.xfb.s1)
.save v(xc1.vtune) v(xc1.xopen.xtune.a) v(xc1.xopen.xtune.b) v(xc1.xopen.xtune.c)
* rest levels of both channels for the operating-point check
.save v(xc0.pre_hi) v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.sho) v(xc1.sho)
.save v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh)
* tune loop output device (ref_tune MU5, source on vdd, drain on vtune); its
* V_dsat from the device, which is simulated from ref_tune's schematic
.save v(xc1.xopen.xtune.u1) @m.xc1.xopen.xtune.xmu5.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 0.2u 150u
let vdsat_tune = @m.xc1.xopen.xtune.xmu5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata pulses.txt v(out0) v(out1) v(xc0.pre_hi) v(xc1.pre_hi) i(vs1) v(xc1.xopen.pre)
+ v(in0) v(in1) v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.sho) v(xc1.sho)
+ v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh) v(vdd) v(xc1.vtune) v(xc1.xopen.xtune.u1) vdsat_tune
let vds_pair = v(in1) - v(xc1.xopen.xfb.s2)
let vsd_mirror = v(xc1.xopen.xfb.n4) - v(in1)
let vds_tail = v(xc1.xopen.xfb.tail)
meas tran vds_pair_min_v min vds_pair
meas tran vsd_mirror_min_v min vsd_mirror
meas tran vds_tail_min_v min vds_tail


* preamp load M4 and cascode M5, follower M6 and its sink M7, the pair device
* on pre_hi (krum_fb M4); from node voltages, so that they read on the drawn core
let vsd_load = v(vdd) - v(xc1.xopen.xpre.pc)
let vsd_pcas = v(xc1.xopen.xpre.pc) - v(xc1.pre_hi)
let vds_follower = v(vdd) - v(xc1.xopen.pre)
let vds_fsink = v(xc1.xopen.pre)
let vds_pair_hi = v(xc1.lp) - v(xc1.xopen.xfb.s1)
meas tran vsd_load_min_v min vsd_load
meas tran vsd_pcas_min_v min vsd_pcas
meas tran vds_follower_min_v min vds_follower
meas tran vds_fsink_min_v min vds_fsink
meas tran vds_pair_hi_min_v min vds_pair_hi

* ref_tune before the first charge: V_REF, the replica's drop and vtune
let vref = 1000*(v(xc1.xopen.xtune.c)-v(xc1.xopen.xtune.b))
let vrep = 1000*(v(xc1.xopen.xtune.a)-v(xc1.xopen.xtune.b))
meas tran vref_mv avg vref from=1u to=4u
meas tran vrep_mv avg vrep from=1u to=4u
meas tran vtune_v avg v(xc1.vtune) from=1u to=4u
.endc
.end
