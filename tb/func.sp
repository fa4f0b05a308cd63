* Barloop func bench: the whole job in one transient (hand-written).
* A -40 dBm available tone at 2.44 GHz runs throughout; en rises at 50 ns (1 ns edge) from power-down;
* phase 1 (to 1.0 us): high range, vctrl = vdd; phase 2 (1.0-1.5 us): vctrl steps to 0; phase 3
* (1.5-2.0 us): range steps low and vctrl back to vdd. The last 200 ns of each phase are averaged by
* measure/func.py (windows given in signoff/barloop.toml: 0.8-1.0, 1.3-1.5, 1.8-2.0 us).
.include fixture.sp
.param vdd=1.8
.csparam emfpk=6.3246m
Vs emf 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 pwl(0 0 50n 0 51n {vdd})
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
