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

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 100n 200u
wrdata power.txt i(vdd) i(ven) v(out)
* reference and tune state at the end of the run
let vref = 1000*(v(xc.xopen.xtune.c)-v(xc.xopen.xtune.b))
let vrep = 1000*(v(xc.xopen.xtune.a)-v(xc.xopen.xtune.b))
meas tran vref_mv avg vref from=180u to=200u
meas tran vrep_mv avg vrep from=180u to=200u
meas tran vtune_v avg v(xc.vtune) from=180u to=200u
.endc
.end
