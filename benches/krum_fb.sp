krum_fb: current gain of the PZ replica, pz against in, for a step of pre_hi
* ------------------------------------------------------------------------------
* krum_fb.sp: PZ replica gain of the feedback block alone
* ------------------------------------------------------------------------------
.include ../build/fixtures/bias_gen.spice

* bias_gen's schematic is a bench fixture here, not a cell of this
* configuration. in is held 0.6 V below vdd (the preamp's input holds it 0.4 to
* 0.8 V below) and lpg at the rest level of lp, so that only the pair moves the
* current into in. pre_hi steps 10 mV about vref_pre. The gain is the change
* of the current into pz over the change of the current into in: 46 by design
* (92 replica tail units against 2, 46 replica cells against one pair). pz is
* held at the rest level of d1r, where M20 copies M19 at its own drain voltage;
* pz_gain_sh is the same gain with pz at vref_sh (the shaper's summing node),
* where M20's longer drain-source voltage adds 1% (ss_cold) to 6% (ff_hot).

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Xf in pre_hi vref_pre ik clamp lp lpg pz vdd 0 krum_fb
Vin in 0 {vdd-0.6}
Vpre pre_hi 0 dc 0.9
Vlpg lpg 0 dc 1.4
Vpz pz 0 dc 0.7

.control
set num_threads=1
option abstol=1e-16 reltol=1e-6 vntol=1e-9
op
let v_ref = v(vref_pre)
let v_lo = v_ref - 0.005
let v_hi = v_ref + 0.005
let v_lp = v(lp)
let v_sh = v(vref_sh)
alter vpre dc = $&v_ref
alter vlpg dc = $&v_lp
alter vpz dc = $&v_sh
op
let d1r_rest_v = v(xf.d1r)
let in_rest_na = i(vin)*1e9
let pz_rest_na = i(vpz)*1e9

* pz at vref_sh
alter vpre dc = $&op1.v_lo
op
let in_lo = i(vin)
let pz_lo = i(vpz)
alter vpre dc = $&op1.v_hi
op
let pz_gain_sh = (i(vpz) - op3.pz_lo)/(i(vin) - op3.in_lo)

* pz at d1r's rest level
alter vpz dc = $&op2.d1r_rest_v
alter vpre dc = $&op1.v_lo
op
let in_lo = i(vin)
let pz_lo = i(vpz)
alter vpre dc = $&op1.v_hi
op
let din_pa = (i(vin) - op5.in_lo)*1e12
let dpz_pa = (i(vpz) - op5.pz_lo)*1e12
let pz_gain = dpz_pa/din_pa
let pz_gain_sh = op4.pz_gain_sh
let d1r_rest_v = op2.d1r_rest_v
let in_rest_na = op2.in_rest_na
let pz_rest_na = op2.pz_rest_na
print d1r_rest_v in_rest_na pz_rest_na din_pa dpz_pa pz_gain_sh pz_gain
.endc
.end
