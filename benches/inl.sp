inl: nine charges from 1,000 to 250,000 e, with 0 and 1 nA of leakage
* ------------------------------------------------------------------------------
* inl.sp: nine charges, 0 and 1 nA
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

* charges every 40 us from 5 us
Xs0 in0 sens0 nip_sensor leak=0 q1=1000 q2=2500 q3=5000 q4=10000 q5=25000
+ q6=50000 q7=100000 q8=175000 q9=250000
Vs0 sens0 0 0
Xc0 in0 out0 ibias0 en vdd 0 dowsefe_channel
Cl0 out0 0 1p
Xs1 in1 sens1 nip_sensor leak=1n q1=1000 q2=2500 q3=5000 q4=10000 q5=25000
+ q6=50000 q7=100000 q8=175000 q9=250000
Vs1 sens1 0 0
Xc1 in1 out1 ibias1 en vdd 0 dowsefe_channel
Cl1 out1 0 1p

* Time points every 20 ns over each charge's first 3 us (spice/time_grid.spice)
* and steps of up to 0.2 us elsewhere: the peak agrees with a run of 20 ns
* steps to 0.02% (overload bench), at a tenth of the steps of 10 ns throughout.
Xg1 0 time_grid at=5u
Xg2 0 time_grid at=45u
Xg3 0 time_grid at=85u
Xg4 0 time_grid at=125u
Xg5 0 time_grid at=165u
Xg6 0 time_grid at=205u
Xg7 0 time_grid at=245u
Xg8 0 time_grid at=285u
Xg9 0 time_grid at=325u

.save v(out0) v(out1) i(vs1)
* rest levels of both channels for the operating-point check
.save v(vdd) v(in0) v(in1) v(xc0.pre_hi) v(xc1.pre_hi) v(xc0.sho) v(xc1.sho)
.save v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 0.2u 340u
wrdata inl.txt v(out0) v(out1) i(vs1)
+ v(vdd) v(in0) v(in1) v(xc0.pre_hi) v(xc1.pre_hi) v(xc0.sho) v(xc1.sho)
+ v(xc0.xopen.vref_pre) v(xc1.xopen.vref_pre) v(xc0.xopen.vref_sh) v(xc1.xopen.vref_sh)
.endc
.end
