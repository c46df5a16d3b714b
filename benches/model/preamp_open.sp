model preamplifier, open loop: its gain and input capacitance
* ------------------------------------------------------------------------------
* preamp_open.sp: csa_preamp with Cf to a quiet node and a slow DC loop
* ------------------------------------------------------------------------------
* Cf's far plate sits on a DC source, so that Iin sees the input capacitance
* and Cf alone. A 1 TOhm resistor from pre_hi, shifted by the rest levels'
* difference, holds in and pre_hi at their levels in the channel; its loop
* crosses over near 1 kHz, below the preamplifier's own pole. in carries the
* channel's wire load.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Iin 0 in dc 0 ac 1
Xp in pre pre_hi cf vdd 0 nb nsink pb pbgate ncas pcas csa_preamp
Vcf cf 0 {prehi_rest}
Vshift pre_hi fb {prehi_rest - in_rest}
Rfb fb in {r_fb}
Cw_in in 0 {cw_in}
Cw_prehi pre_hi 0 {cw_prehi}
Vload pre prel 0
Xc1 prel lsh c1_copy
Esh shv 0 vref_sh 0 1
Rl lsh shv {r1_load}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
optran 1 1 1 2u 5m 0
ac dec 10 10 10meg
let in_re = real(v(in))
let in_im = imag(v(in))
let out_re = real(v(pre_hi))
let out_im = imag(v(pre_hi))
wrdata preamp_open.txt in_re in_im out_re out_im
.endc
.end
