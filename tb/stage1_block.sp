* Barloop stage 1 block bench: available voltage gain to d1 at 2.44 GHz at maximum setting, between the coils, stage 2 and the bias
.include fixture.sp
.include ../ip/stage2.sp
.include ../ip/gainctl.sp
.include ../ip/bias.sp
.param vdd=1.8

* SOURCE, LOAD AND PINS
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}

.control
set num_threads=1
op
let d1_v = v(xdut.d1)
let s1_mv = v(xdut.s1) * 1e3
let ivdd_ma = i(vmvdd) * 1e3
print d1_v s1_mv ivdd_ma
ac lin 1 2.44g 2.44g
let gain_d1_db = db(v(xdut.d1)) - db(v(emf) / 2)
print gain_d1_db
.endc
.end
