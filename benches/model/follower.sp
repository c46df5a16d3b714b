model output follower: its output impedance
* ------------------------------------------------------------------------------
* follower.sp: sf_buffer with its input at sho's rest level
* ------------------------------------------------------------------------------
* Iout drives out with no load: the impedance there is the follower's
* resistance, its output resistor included, beside its output capacitor.

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Ib 0 ibias 1u
Rb ibias 0 100meg
Xb ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd 0 bias_gen

Vsho sho 0 {sho_rest}
Xbuf sho out en pb vdd 0 sf_buffer
Iout 0 out dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
optran 1 1 1 2u 5m 0
ac dec 10 1k 100meg
let z_re = real(v(out))
let z_im = imag(v(out))
wrdata follower.txt z_re z_im
.endc
.end
