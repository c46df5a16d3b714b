noise: ENC and its contributions from .noise at the output, 0.2 pF sensor, 0 and 1 nA of leakage
* ------------------------------------------------------------------------------
* noise.sp: ENC from .noise
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice

Vdd vdd 0 {vdd}

* reference input of the noise analysis (not connected to the channel)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* enable through a driver's resistance, one driver a channel so that each
* channel's devices are silent at the other's output; bias current through 100 MOhm
Ven0 en_src0 0 {vdd}
Ren0 en_src0 en0 1k
Ven1 en_src1 0 {vdd}
Ren1 en_src1 en1 1k
Ib0 0 ibias0 1u
Rb0 ibias0 0 100meg
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg

* 25,000 e gives the height per electron in the same run
Xs0 in0 sens0 nip_sensor leak=0 q1=25000 t1=20u
Vs0 sens0 0 0
Xc0 in0 out0 ibias0 en0 vdd 0 dowsefe_channel
Cl0 out0 0 1p
Xs1 in1 sens1 nip_sensor leak=1n q1=25000 t1=20u
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en1 vdd 0 dowsefe_channel
Cl1 out1 0 1p

* no .save: it would leave the noise analysis without data

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 10n 30u
wrdata noise_tran.txt v(out0) v(out1) i(vs1)
+ v(vdd) v(in0) v(in1) v(xc0.pre_hi) v(xc1.pre_hi) v(xc0.sho) v(xc1.sho)
+ v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh)
* one summary point: every device's spectrum is kept, for the contributions
set filetype=binary
noise v(out1) Vnin dec 20 10 100meg 1
setplot noise1
wrdata noise_1na.txt onoise_spectrum
write noise_1na.raw
noise v(out0) Vnin dec 20 10 100meg 1
setplot noise3
wrdata noise_0na.txt onoise_spectrum
write noise_0na.raw
.endc
.end
