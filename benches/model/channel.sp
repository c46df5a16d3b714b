model check, transistors: the channel on 25,000 and on 250,000 e, no leakage
* ------------------------------------------------------------------------------
* channel.sp: the transistor channel against which the model is held
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg

Xs in sens nip_sensor leak=0 q1=25000 t1=5u
Vs sens 0 0
Xc in out ibias en vdd 0 dowsefe_channel
Cl out 0 1p
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xs2 in2 sens2 nip_sensor leak=0 q1=250000 t1=5u
Vs2 sens2 0 0
Xc2 in2 out2 ibias2 en vdd 0 dowsefe_channel
Cl2 out2 0 1p
.save v(out) v(out2) i(vdd) v(ibias)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
optran 1 1 1 2u 5m 0
tran 10n 14u
wrdata channel_tran.txt v(out) v(out2) i(vdd) v(ibias)
.endc
.end
