* Barloop func bench: the whole job in one transient
.include fixture.sp
.param vdd=1.8
.csparam emfpk=6.3246m
Vs emf 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 pwl(0 0 50n 0 51n {vdd})
* phases of 0.5 us after the wake: high range at vctrl = vdd, then 0, then low range at vdd;
* signoff/barloop.toml gives measure/func.py the last 200 ns of each
Vrng rng_s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
Vctl vctl_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 10p 2u 0 10p
let vout = v(out)
let emf = const.emfpk + 0 * time
wrdata func.txt vout emf
.endc
.end
