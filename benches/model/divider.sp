model divider: krum_fb's gate divider, pg over pre_hi, and copies of CA and CB
* ------------------------------------------------------------------------------
* divider.sp: the pair's gate divider in krum_fb, as in feedback_dc.sp
* ------------------------------------------------------------------------------
* krum_fb as in feedback_dc.sp, pre_hi at vref_pre with 1 V ac on it: pg over
* pre_hi is (1 + s R CA) / (1 + s R (CA + CB + the gates)), R the resistor
* M22 at its rest. Copies of CA and CB (ca_copy, cb_copy, the block's own
* lines) at their rest voltages, 0 V and vref_pre, each driven by 1 V ac,
* give their capacitance from their currents.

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

Vca ca 0 dc 0 ac 1
Xca ca 0 ca_copy
Ecb cbr 0 vref_pre 0 1
Vcb cb cbr dc 0 ac 1
Xcb cb 0 cb_copy

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
ac dec 10 1m 10k
let pg_re = real(v(xfb.pg))
let pg_im = imag(v(xfb.pg))
let ca_re = real(i(vca))
let ca_im = imag(i(vca))
let cb_re = real(i(vcb))
let cb_im = imag(i(vcb))
wrdata divider.txt pg_re pg_im ca_re ca_im cb_re cb_im
.endc
.end
