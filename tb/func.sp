* Barloop func bench: the whole job in one transient
.include fixture.sp
.param vdd=1.8
* -50 dBm available, as in tb/wake.sp
.csparam emfpk=2m
Vs emf 0 dc 0 ac 1 sin(0 2m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 pwl(0 0 20n 0 21n {vdd})
* phases: high range at vctrl = vdd until 0.9 us, then vctrl at 0, then the low range at vdd from
* 1.3 us; signoff/barloop.toml gives measure/func.py the last 150 ns of each. After the wake the
* gain overshoots and settles with a tail of about 100 ns (0.15 dB high at 0.45 us at ss_hot, within
* 0.01 dB from 0.75 us); after each vctrl step the gain is within 0.01 dB in 0.2 us
Vrng rng_s 0 pwl(0 {vdd} 1.3u {vdd} 1.301u 0)
Vctl vctl_s 0 pwl(0 {vdd} 0.9u {vdd} 0.901u 0 1.3u 0 1.301u {vdd})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
* the step as in tb/wake.sp
tran 20p 1.7u 0 20p
let vout = v(out)
let emf = const.emfpk + 0 * time
wrdata func.txt vout emf
.endc
.end
