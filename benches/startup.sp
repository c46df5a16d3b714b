startup: en rising with the supply up, and a supply ramp with en tied high, against a running channel
* ------------------------------------------------------------------------------
* startup.sp: start-up against a running channel
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

* The reference channel starts from its solved operating point with en high.
* Each channel gets 1 nA of leakage and, at t_charge, a 25,000 e charge. en
* (or the supply, with en tied to it) starts rising at t_en; bias_gen's clamp
* output holds the feedback's gate divider shorted (pg to pre_hi) for a few ms
* after it, and the post reads its release from there.
.option method=gear
.param t_en=10u t_charge=9m t_end=9.03m
.csparam t_en={t_en}
.csparam t_charge={t_charge}
.csparam t_end={t_end}

Vdd vdd 0 {vdd}

* reference: en high from the start
Venr enr_src 0 {vdd}
Renr enr_src enr 1k
Ibr 0 ibiasr 1u
Rbr ibiasr 0 100meg
Xsr inr sensr nip_sensor leak=1n q1=25000 t1={t_charge}
Vsr sensr 0 0
Xcr inr outr ibiasr enr vdd 0 dowsefe_channel
Clr outr 0 1p

* en rises at t_en, 10 ns edge
Vene ene_src 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
Rene ene_src ene 1k
Ibe 0 ibiase 1u
Rbe ibiase 0 100meg
Xse ine sense nip_sensor leak=1n q1=25000 t1={t_charge}
Vse sense 0 0
Xce ine oute ibiase ene vdd 0 dowsefe_channel
Cle oute 0 1p

* supply ramps from t_en over 10 us, en tied to it
Vdds vdds 0 pwl(0 0 {t_en} 0 {t_en+10u} {vdd})
Rens vdds ens 1k
Ibs 0 ibiass 1u
Rbs ibiass 0 100meg
Xss ins senss nip_sensor leak=1n q1=25000 t1={t_charge}
Vss senss 0 0
Xcs ins outs ibiass ens vdds 0 dowsefe_channel
Cls outs 0 1p

* time points over the charge: with 0.5 us steps alone the peak reads about
* 1% high (doc/failures.md, failure 41); with the grid it reads as with 20 ns
Xg 0 time_grid at={t_charge}

.save v(outr) v(oute) v(outs) i(vse) v(xcr.vtune) v(xce.vtune) v(xcs.vtune)
* bias nodes of each channel, against the running one
.save v(xcr.xopen.pb) v(xce.xopen.pb) v(xcs.xopen.pb)
.save v(xcr.xopen.pbgate) v(xce.xopen.pbgate) v(xcs.xopen.pbgate)
.save v(xcr.xopen.ncas) v(xce.xopen.ncas) v(xcs.xopen.ncas)
.save v(xcr.xopen.pcas) v(xce.xopen.pcas) v(xcs.xopen.pcas)
.save v(xcr.xopen.vref_pre) v(xce.xopen.vref_pre) v(xcs.xopen.vref_pre)
.save v(xcr.xopen.vref_sh) v(xce.xopen.vref_sh) v(xcs.xopen.vref_sh)
.save v(xcr.xopen.nb) v(xce.xopen.nb) v(xcs.xopen.nb)
.save v(xcr.xopen.nsink) v(xce.xopen.nsink) v(xcs.xopen.nsink)
.save v(xcr.xopen.ik) v(xce.xopen.ik) v(xcs.xopen.ik)
.save v(xcr.xopen.xpre.pbf) v(xce.xopen.xpre.pbf) v(xcs.xopen.xpre.pbf)
* start-up clamp of the feedback's gate divider, the divider node and pre_hi
.save v(xcr.xopen.clamp) v(xce.xopen.clamp) v(xcs.xopen.clamp)
.save v(xcr.xopen.xfb.pg) v(xce.xopen.xfb.pg) v(xcs.xopen.xfb.pg)
.save v(xcr.pre_hi) v(xce.pre_hi) v(xcs.pre_hi) v(vdds)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "t_en = $&t_en" > startup_params.txt
echo "t_charge = $&t_charge" >> startup_params.txt
tran 0.5u $&t_end 0 0.5u
wrdata startup.txt v(outr) v(oute) v(outs) i(vse) v(xcr.xopen.pb) v(xce.xopen.pb) v(xcs.xopen.pb) v(xcr.xopen.pbgate) v(xce.xopen.pbgate) v(xcs.xopen.pbgate) v(xcr.xopen.ncas) v(xce.xopen.ncas) v(xcs.xopen.ncas) v(xcr.xopen.pcas) v(xce.xopen.pcas) v(xcs.xopen.pcas) v(xcr.xopen.vref_pre) v(xce.xopen.vref_pre) v(xcs.xopen.vref_pre) v(xcr.xopen.vref_sh) v(xce.xopen.vref_sh) v(xcs.xopen.vref_sh) v(xcr.xopen.nb) v(xce.xopen.nb) v(xcs.xopen.nb) v(xcr.xopen.nsink) v(xce.xopen.nsink) v(xcs.xopen.nsink) v(xcr.xopen.ik) v(xce.xopen.ik) v(xcs.xopen.ik) v(xcr.xopen.xpre.pbf) v(xce.xopen.xpre.pbf) v(xcs.xopen.xpre.pbf) v(xcr.vtune) v(xce.vtune) v(xcs.vtune) v(xcr.xopen.clamp) v(xce.xopen.clamp) v(xcs.xopen.clamp) v(xcr.xopen.xfb.pg) v(xce.xopen.xfb.pg) v(xcs.xopen.xfb.pg) v(xcr.pre_hi) v(xce.pre_hi) v(xcs.pre_hi) v(vdds)
.endc
.end
