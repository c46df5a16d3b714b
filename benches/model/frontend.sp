model front end: charge step, decay and noise of csa_preamp with krum_fb
* ------------------------------------------------------------------------------
* frontend.sp: csa_preamp and krum_fb in their loop, 25,000 e with 1 nA
* ------------------------------------------------------------------------------
* pz is held at the level of vref_sh, where the shaper holds it, by a bench
* buffer that leaves vref_sh unloaded; pre carries the shaper's input
* network, its current read by Vload. Iin is the reference input of the noise
* analysis (0 A). The nets in and pre_hi carry the channel's wire loads.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Xs in sens nip_sensor leak=1n q1=25000 t1=10u
Vs sens 0 0
Iin 0 in dc 0 ac 1
Xp in pre pre_hi pre_hi vdd 0 nb nsink pb pbgate ncas pcas csa_preamp
Xfb in pre_hi vref_pre ik clamp lp lp pz vdd 0 krum_fb
Cw_in in 0 {cw_in}
Cw_prehi pre_hi 0 {cw_prehi}
Epz pzs 0 vref_sh 0 1
Vpz pz pzs 0
Vload pre prel 0
Xc1 prel lsh c1_copy
Esh shv 0 vref_sh 0 1
Rl lsh shv {r1_load}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
optran 1 1 1 2u 5m 0
tran 5n 90u
wrdata frontend_tran.txt v(pre_hi) v(pre) v(in) v(vref_pre) i(vs) i(vpz) i(vload)
noise v(pre) Iin dec 20 100 100meg 1
setplot noise1
wrdata frontend_noise.txt inoise_spectrum
.endc
.end
