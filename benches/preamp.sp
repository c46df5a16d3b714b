preamp: charge step at pre of csa_preamp alone, 25,000 e on the 0.2 pF sensor
* ------------------------------------------------------------------------------
* preamp.sp: the preamplifier's charge step, for its drawn layout
* ------------------------------------------------------------------------------
.include ../spice/nip_sensor.spice
.include ../build/fixtures/bias_gen.spice

* bias_gen's schematic is a bench fixture here, not a cell of this
* configuration. krum_fb is not in it either: a 10 GOhm bench resistor across Cf
* sets the DC (pre_hi = in) and drains 0.3% of the step in the 10 us read
* (R Cf = 3 ms). pre carries the shaper's input, C1 15 pF in series with R1
* 56 kOhm into its virtual ground at vref_sh.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Xs in sens nip_sensor leak=0 q1=25000 t1=20u
Vs sens 0 0
Xp in pre pre_hi pre_hi vdd 0 nb nsink pb pbgate ncas pcas csa_preamp
Rf pre_hi in 10g
Cl pre lsh 15p
Rl lsh vref_sh 56k

* Cf's value at this corner: a bench copy of the kit's MIM of Cf's size,
* charged at 1 V/us from 2 to 3 us (current = C x 1e6)
Vr rr 0 pwl(0 0 2u 0 3u 1)
Va rr rc 0
Xcr rc 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12.5 MF=1

.save v(pre) v(pre_hi) v(in) i(va)

.control
set num_threads=1
tran 20n 32u
meas tran pre_rest_v avg v(pre) from=15u to=19.9u
meas tran pre_step_v avg v(pre) from=29u to=31u
meas tran prehi_rest_v avg v(pre_hi) from=15u to=19.9u
meas tran in_rest_v avg v(in) from=15u to=19.9u
meas tran cf_charge_a avg i(va) from=2.2u to=2.8u
let qfc = 25000*1.602177e-19/1e-15
let step_mv_fc = (pre_step_v - pre_rest_v)*1000/qfc
let cf_model_ff = cf_charge_a*1e9
* the step against 0.985 Q/Cf, the ideal with the follower's gain
let step_pct = 100*step_mv_fc*cf_model_ff*1e-3/0.985
print step_mv_fc cf_model_ff step_pct
.endc
.end
