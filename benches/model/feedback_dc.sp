model feedback pair: its currents into in and pz against the pre_hi excursion
* ------------------------------------------------------------------------------
* feedback_dc.sp: krum_fb with the mirror's gate held at its rest level
* ------------------------------------------------------------------------------
* lpg is held where lp rests with pre_hi at vref_pre, so the mirror stands
* still and the sweep gives the pair's fast current alone, as during a pulse.
* The .ac at balance, from 1 mHz, gives the pair's gate divider where there
* is one: its fast share of pre_hi and the time constant of its return.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Vin in 0 {in_rest}
Ex pre_hi xs vref_pre 0 1
Vx xs 0 dc 0 ac 1
Epz pzs 0 vref_sh 0 1
Vpz pz pzs 0
Vlpg lpg 0 {lp_rest}
Xfb in pre_hi vref_pre ik clamp lp lpg pz vdd 0 krum_fb

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
dc Vx -0.3 0.3 4m
wrdata feedback_dc.txt i(vin) i(vpz) v(vref_pre)
ac dec 10 1m 1k
let g_re = real(i(vin))
let g_im = imag(i(vin))
wrdata feedback_ac.txt g_re g_im
.endc
.end
