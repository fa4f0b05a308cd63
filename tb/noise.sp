* Barloop noise bench: noise figure at maximum gain
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50 noisy=0
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* default sparse solver: KLU breaks .noise
noise v(out) vs lin 1 2.44g 2.44g
wrdata noise.txt inoise_spectrum
noise v(out) vs lin 2 2.435g 2.445g 1
print all > contrib.txt
.endc
.end
