power: idle supply current of the channel, from a transient
* ------------------------------------------------------------------------------
* power.sp: idle supply power
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

Vdd vdd 0 {vdd}

* enable through a driver's resistance; bias current through 100 MOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=1n
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p

.save i(vdd) i(ven) v(out) v(xc.vtune) v(xc.xopen.xtune.c) v(xc.xopen.xtune.b) v(xc.xopen.xtune.a)
* bias currents: pb unit, preamp input, sink, load, follower sink, shaper tail and output,
* buffer source, ik and the pair tail
.save @m.xc.xopen.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xc.xopen.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xc.xopen.xpre.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc.xopen.xpre.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xc.xopen.xpre.xm7.msky130_fd_pr__nfet_01v8[id]
.save @m.xc.xopen.xsh.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xc.xopen.xsh.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xc.xopen.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xc.xopen.xfb.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xc.xopen.xfb.xm3.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 100n 200u
let i_pb_unit = @m.xc.xopen.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let i_pre_input = @m.xc.xopen.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_pre_sink = @m.xc.xopen.xpre.xm2.msky130_fd_pr__nfet_01v8[id]
let i_pre_load = @m.xc.xopen.xpre.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let i_follower = @m.xc.xopen.xpre.xm7.msky130_fd_pr__nfet_01v8[id]
let i_shaper_tail = @m.xc.xopen.xsh.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let i_shaper_out = @m.xc.xopen.xsh.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let i_buffer = @m.xc.xopen.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ik = @m.xc.xopen.xfb.xm1.msky130_fd_pr__nfet_01v8[id]
let i_pair_tail = @m.xc.xopen.xfb.xm3.msky130_fd_pr__nfet_01v8[id]
wrdata power.txt i(vdd) i(ven) v(out) i_pb_unit i_pre_input i_pre_sink i_pre_load i_follower i_shaper_tail i_shaper_out i_buffer i_ik i_pair_tail
* reference and tune state at the end of the run
let vref = 1000*(v(xc.xopen.xtune.c)-v(xc.xopen.xtune.b))
let vrep = 1000*(v(xc.xopen.xtune.a)-v(xc.xopen.xtune.b))
meas tran vref_mv avg vref from=180u to=200u
meas tran vrep_mv avg vrep from=180u to=200u
meas tran vtune_v avg v(xc.vtune) from=180u to=200u
.endc
.end
