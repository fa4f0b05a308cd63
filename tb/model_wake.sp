* Barloop model fit: the supply current's approach after en rises, and its level in power-down
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 dc 0 pwl(0 0 100n 0 101n {vdd})
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2.1u 0 1n
let isupply = i(vmvdd) + i(vmiref)
let ven = v(en)
wrdata wake.txt ven isupply
.endc
.end
