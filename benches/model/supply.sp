model supply: each leaf on a supply of its own, idle
* ------------------------------------------------------------------------------
* supply.sp: the split of benches/power.sp, and the ibias pin
* ------------------------------------------------------------------------------
* The leaves as the channel joins them, each drawing from its own source, with
* the bench's bias current through Vpin into ibias. The sum of the sources is
* the model's idd; ibias's level over Vpin's current is its pin resistance.

Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibsrc 1u
Rb ibsrc 0 100meg
Vpin ibsrc ibias 0
Xs in sens nip_sensor leak=0
Vs sens 0 0
Vbias vbias 0 {vdd}
Vpre  vpre  0 {vdd}
Vfb   vfb   0 {vdd}
Vsh   vsh   0 {vdd}
Vbuf  vbuf  0 {vdd}
Vtune vtune 0 {vdd}
Xbias ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vbias 0 bias_gen
Xpre  in pre pre_hi pre_hi vpre 0 nb nsink pb pbgate ncas pcas csa_preamp
Xfb   in pre_hi vref_pre ik clamp lp lp pz vfb 0 krum_fb
Xsh   pre pz sho sho vref_sh vt pb vsh 0 crrc_shaper
Xbuf  sho out en pb vbuf 0 sf_buffer
Xtune ibias en vref_sh vt vt bgo bgo rm rm vtune 0 ref_tune
Cl out 0 1p

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
optran 1 1 1 2u 5m 0
tran 100n 20u
wrdata supply.txt i(vbias) i(vpre) i(vfb) i(vsh) i(vbuf) i(vtune) i(vpin) v(ibias)
.endc
.end
