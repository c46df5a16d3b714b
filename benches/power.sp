power: idle supply current of the channel and of each block, from a transient
* ------------------------------------------------------------------------------
* power.sp: idle supply power, and its split by block
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

* The channel as built gives the power. A second copy of its leaves, each on
* a supply source of its own, gives the split by block; its total must equal
* the channel's (checked by the post). Device currents are read only in blocks
* that stay schematic: the drawn ones are renumbered by extraction.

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

* the split copy
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xs2 in2 sens2 nip_sensor leak=1n
Vs2 sens2 0 0
Vbias vbias 0 {vdd}
Vpre  vpre  0 {vdd}
Vfb   vfb   0 {vdd}
Vsh   vsh   0 {vdd}
Vbuf  vbuf  0 {vdd}
Vtune vtune 0 {vdd}
Xbias2 ibias2 en nb2 nsink2 pb2 pbgate2 ncas2 pcas2 vrefpre2 vrefsh2 ik2 clamp2 vbias 0 bias_gen
Xpre2  in2 pre2 prehi2 prehi2 vpre 0 nb2 nsink2 pb2 pbgate2 ncas2 pcas2 csa_preamp
Xfb2   in2 prehi2 vrefpre2 ik2 clamp2 lp2 lp2 pz2 vfb 0 krum_fb
Xsh2   pre2 pz2 sho2 sho2 vrefsh2 vt2 pb2 vsh 0 crrc_shaper
Xbuf2  sho2 out2 en pb2 vbuf 0 sf_buffer
Xtune2 ibias2 en vrefsh2 vt2 vt2 bgo2 bgo2 rm2 rm2 vtune 0 ref_tune
Cl2 out2 0 1p

.save i(vdd) i(ven) v(out) v(xc.vtune) v(xc.xopen.xtune.c) v(xc.xopen.xtune.b) v(xc.xopen.xtune.a)
.save i(vbias) i(vpre) i(vfb) i(vsh) i(vbuf) i(vtune)
* rest levels of the channel and of the split copy for the operating-point check
.save v(vdd) v(in) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
.save v(in2) v(out2) v(prehi2) v(sho2) v(vrefpre2) v(vrefsh2)
* device currents of the schematic blocks: pb unit, shaper tail and output, buffer source
.save @m.xbias2.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xsh2.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xsh2.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbuf2.xm1.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 100n 200u
let i_pb_unit = @m.xbias2.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let i_shaper_tail = @m.xsh2.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let i_shaper_out = @m.xsh2.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let i_buffer = @m.xbuf2.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata power.txt i(vdd) i(ven) v(out) i(vbias) i(vpre) i(vfb) i(vsh) i(vbuf) i(vtune) i_pb_unit i_shaper_tail i_shaper_out i_buffer
+ v(vdd) v(in) v(xc.pre_hi) v(xc.sho) v(xc.xopen.vref_pre) v(xc.xopen.vref_sh)
+ v(in2) v(out2) v(prehi2) v(sho2) v(vrefpre2) v(vrefsh2)

* reference and tune state at the end of the run
let vref = 1000*(v(xc.xopen.xtune.c)-v(xc.xopen.xtune.b))
let vrep = 1000*(v(xc.xopen.xtune.a)-v(xc.xopen.xtune.b))
meas tran vref_mv avg vref from=180u to=200u
meas tran vrep_mv avg vrep from=180u to=200u
meas tran vtune_v avg v(xc.vtune) from=180u to=200u
.endc
.end
