* Barloop model fit: noise figure at both ends of each range, at 2.44 GHz
.include fixture.sp
.param vdd=1.8
.csparam vddc={vdd}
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
set appendwrite
* default sparse solver: KLU breaks .noise
foreach r 1 0
  foreach k 1 0
    alter vrng dc = $r * vddc
    alter vctl dc = $k * vddc
    noise v(out) vs lin 1 2.44g 2.44g
    let rng = $r + 0 * inoise_spectrum
    let vctl = $k * vddc + 0 * inoise_spectrum
    wrdata noise.txt rng vctl inoise_spectrum
    setplot const
  end
end
.endc
.end
