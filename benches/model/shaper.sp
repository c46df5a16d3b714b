model shaper: step and noise of the shaper and the output follower, with their biases
* ------------------------------------------------------------------------------
* shaper.sp: crrc_shaper and sf_buffer from a step at pre
* ------------------------------------------------------------------------------
* pre is driven by a bench source at pre's rest level; pz carries no PZ
* current here. Four steps, 12 us apart from 4 us, are 1, 4, 7 and 10 times the
* size of a 25,000 e charge at pre: their heights give the shaper's compression.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen
Xt ibias en vref_sh vtune vtune bgo bgo rm rm vdd 0 ref_tune

Vpre pre 0 dc {pre_rest} pwl(0 {pre_rest} 4u {pre_rest} 4.002u {pre_rest + step}
+ 16u {pre_rest + step} 16.002u {pre_rest + 5 * step} 28u {pre_rest + 5 * step} 28.002u {pre_rest + 12 * step}
+ 40u {pre_rest + 12 * step} 40.002u {pre_rest + 22 * step}) ac 1
Xsh pre pz sho sho vref_sh vtune pb vdd 0 crrc_shaper
Xbuf sho out en pb vdd 0 sf_buffer
Cl out 0 1p

* C1's value at this corner: a bench copy charged at 1 V/us from 0.5 to 1.5 us
Vr rr 0 pwl(0 0 0.5u 0 1.5u 1)
Va rr rc 0
Xc1 rc 0 c1_copy

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
optran 1 1 1 2u 5m 0
tran 5n 52u
wrdata shaper_tran.txt v(sho) v(out) v(pz) v(vref_sh) i(va) i(vdd)
noise v(out) Vpre dec 20 100 100meg 1
setplot noise1
wrdata shaper_noise.txt inoise_spectrum
.endc
.end
