* Barloop power bench: supply power at maximum gain
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
tran 0.5n 200n
let ivdd = i(vmvdd)
let iiref = i(vmiref)
let i1 = l.xdut.xcoils.xls.l1#branch
let i2 = v(xdut.xcore.vss2) / 0.5
wrdata supply.txt ivdd iiref i1 i2
.endc
.end
