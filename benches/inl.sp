inl: eleven charges from 1,000 to 250,000 e, 4 ms apart, with 0 and 1 nA of leakage
* ------------------------------------------------------------------------------
* inl.sp: eleven charges, each on a channel back at rest, 0 and 1 nA
* ------------------------------------------------------------------------------
.include ../spice/dowsefe_channel.spice
.include ../spice/nip_sensor.spice
.include ../spice/time_grid.spice

Vdd vdd 0 {vdd}

* enable through a driver's resistance; bias current through 100 MOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib0 0 ibias0 1u
Rb0 ibias0 0 100meg
Ib1 0 ibias1 1u
Rb1 ibias1 0 100meg

* 1,000 e, then 25,000 to 250,000 e in steps of 25,000, one every 4 ms from
* 5 us: pre_hi decays over about 0.4 ms, so each charge meets a channel back
* at rest (printed for each charge), not one still holding the last
Xs0 in0 sens0 nip_sensor leak=0
+ q1=1000 q2=25000 q3=50000 q4=75000 q5=100000 q6=125000
+ q7=150000 q8=175000 q9=200000 q10=225000 q11=250000
+ t1=5u t2=4005u t3=8005u t4=12005u t5=16005u t6=20005u
+ t7=24005u t8=28005u t9=32005u t10=36005u t11=40005u
Vs0 sens0 0 0
Xc0 in0 out0 ibias0 en vdd 0 dowsefe_channel
Cl0 out0 0 1p
Xs1 in1 sens1 nip_sensor leak=1n
+ q1=1000 q2=25000 q3=50000 q4=75000 q5=100000 q6=125000
+ q7=150000 q8=175000 q9=200000 q10=225000 q11=250000
+ t1=5u t2=4005u t3=8005u t4=12005u t5=16005u t6=20005u
+ t7=24005u t8=28005u t9=32005u t10=36005u t11=40005u
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en vdd 0 dowsefe_channel
Cl1 out1 0 1p

* Time points every 20 ns over the 3 us before each charge (its baseline) and
* the 3 us after it (spice/time_grid.spice), and steps of up to 20 us between
Xb1 0 time_grid at=2u
Xg1 0 time_grid at=5u
Xb2 0 time_grid at=4002u
Xg2 0 time_grid at=4005u
Xb3 0 time_grid at=8002u
Xg3 0 time_grid at=8005u
Xb4 0 time_grid at=12002u
Xg4 0 time_grid at=12005u
Xb5 0 time_grid at=16002u
Xg5 0 time_grid at=16005u
Xb6 0 time_grid at=20002u
Xg6 0 time_grid at=20005u
Xb7 0 time_grid at=24002u
Xg7 0 time_grid at=24005u
Xb8 0 time_grid at=28002u
Xg8 0 time_grid at=28005u
Xb9 0 time_grid at=32002u
Xg9 0 time_grid at=32005u
Xb10 0 time_grid at=36002u
Xg10 0 time_grid at=36005u
Xb11 0 time_grid at=40002u
Xg11 0 time_grid at=40005u

.save v(out0) v(out1) i(vs1)
* rest levels of both channels for the operating-point check and before each charge
.save v(vdd) v(in0) v(in1) v(xc0.pre_hi) v(xc1.pre_hi) v(xc0.sho) v(xc1.sho)
.save v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 20u 40.015m
wrdata inl.txt v(out0) v(out1) i(vs1)
+ v(vdd) v(in0) v(in1) v(xc0.pre_hi) v(xc1.pre_hi) v(xc0.sho) v(xc1.sho)
+ v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh)
.endc
.end
