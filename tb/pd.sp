* Barloop pd bench: power-down current
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 0
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1u
let ivdd = i(vmvdd)
let iiref = i(vmiref)
wrdata supply.txt ivdd iiref
.endc
.end
