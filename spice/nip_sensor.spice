* ------------------------------------------------------------------------------
* nip_sensor.spice: bench model of the a-Si:H n-i-p pixel
* ------------------------------------------------------------------------------
* The diode's instance temperature is fixed at 27 C: ngspice clamps EG to
* 0.1 eV, so EG = 0 alone would still move IS by a factor of 3 between -40
* and 85 C. Each charge is a 20 ns current pulse with 2 ns edges that sinks
* q electrons from `in`.

.subckt nip_sensor in bias leak=1n
+ q1=0 t1=5u q2=0 t2=45u q3=0 t3=85u q4=0 t4=125u q5=0 t5=165u
+ q6=0 t6=205u q7=0 t7=245u q8=0 t8=285u q9=0 t9=325u
+ q10=0 t10=365u q11=0 t11=405u
.param qe=1.602177e-19
Cd  in bias 0.2p
Dl  bias in dnip temp=27
.model dnip d(is={leak} n=1 eg=0.1 xti=0 cjo=0 rs=0)
I1  in bias pulse(0 {q1*qe/20n} {t1} 2n 2n 18n 1)
I2  in bias pulse(0 {q2*qe/20n} {t2} 2n 2n 18n 1)
I3  in bias pulse(0 {q3*qe/20n} {t3} 2n 2n 18n 1)
I4  in bias pulse(0 {q4*qe/20n} {t4} 2n 2n 18n 1)
I5  in bias pulse(0 {q5*qe/20n} {t5} 2n 2n 18n 1)
I6  in bias pulse(0 {q6*qe/20n} {t6} 2n 2n 18n 1)
I7  in bias pulse(0 {q7*qe/20n} {t7} 2n 2n 18n 1)
I8  in bias pulse(0 {q8*qe/20n} {t8} 2n 2n 18n 1)
I9  in bias pulse(0 {q9*qe/20n} {t9} 2n 2n 18n 1)
I10 in bias pulse(0 {q10*qe/20n} {t10} 2n 2n 18n 1)
I11 in bias pulse(0 {q11*qe/20n} {t11} 2n 2n 18n 1)
.ends
