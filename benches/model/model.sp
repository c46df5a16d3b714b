model check, Verilog-A: the model on 25,000 e with 0 and 1 nA, on 250,000 e, and its noise
* ------------------------------------------------------------------------------
* model.sp: the behavioural model in the channel's bench
* ------------------------------------------------------------------------------
* The .model card (dowsefe_ch) comes with the block figures of this corner.

Vdd vdd 0 {vdd}
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib0 0 ibias0 1u
Rb0 ibias0 0 100meg
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg

Xs0 in0 sens0 nip_sensor leak=0 q1=25000 t1=5u
Vs0 sens0 0 0
N0 in0 out0 ibias0 en vdd 0 dowsefe_ch
Cl0 out0 0 1p
Xs1 in1 sens1 nip_sensor leak=1n q1=25000 t1=5u
Vs1 sens1 0 0
N1 in1 out1 ibias1 en vdd 0 dowsefe_ch
Cl1 out1 0 1p
Ib2 0 ibias2 1u
Rb2 ibias2 0 100meg
Xs2 in2 sens2 nip_sensor leak=0 q1=250000 t1=5u
Vs2 sens2 0 0
N2 in2 out2 ibias2 en vdd 0 dowsefe_ch
Cl2 out2 0 1p

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 10n 14u
wrdata model_tran.txt v(out0) v(out1) v(out2) i(vdd)
noise v(out1) Vnin dec 20 10 100meg 1
setplot noise1
wrdata model_noise_1na.txt onoise_spectrum
noise v(out0) Vnin dec 20 10 100meg 1
setplot noise3
wrdata model_noise_0na.txt onoise_spectrum
.endc
.end
