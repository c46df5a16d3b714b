model front end, large signal: a charge, or two, with no leakage into csa_preamp with krum_fb
* ------------------------------------------------------------------------------
* frontend_charge.sp: the front end on one charge, its shaper input current
* ------------------------------------------------------------------------------
* As frontend.sp, with no leakage and the charge a parameter; a second charge
* 40 us later, as the INL bench spaces its charges, shows what the first
* leaves behind. Vload reads the
* current into C1's copy and Vpz the PZ replica's current; together, through
* the shaper's fitted time constants, they give what the shaper receives.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Xs in sens nip_sensor leak=0 q1={charge} t1=8u q2={second} t2=48u
Vs sens 0 0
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
tran 5n {stop}
wrdata frontend_charge.txt v(pre_hi) v(pre) i(vpz) i(vload)
.endc
.end
