model feedback low-pass: the mirror's response to a 5 mV step of pre_hi
* ------------------------------------------------------------------------------
* feedback_lp.sp: krum_fb in its channel connection, in and pz held
* ------------------------------------------------------------------------------
* in is held at its rest level, pz at vref_sh's level, and pre_hi at vref_pre
* until 50 us. The
* current into in after the step settles with the leakage loop's low-pass.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Vin in 0 {in_rest}
Ex pre_hi xs vref_pre 0 1
Vx xs 0 pwl(0 0 50u 0 50.1u 5m)
Epz pzs 0 vref_sh 0 1
Vpz pz pzs 0
Xfb in pre_hi vref_pre ik clamp lp lp pz vdd 0 krum_fb

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 0.5u 3m
wrdata feedback_lp.txt i(vin) v(lp) v(vref_pre)
.endc
.end
