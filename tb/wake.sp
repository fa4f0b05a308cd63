* Barloop wake bench: enable to within 1 dB of the small-signal gain
.include fixture.sp
.param vdd=1.8
.csparam emfpk=6.3246m
.csparam vddc={vdd}
Vs emf 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out en
foreach s 1 0
  alter vctl dc = $s * vddc
  tran 10p 3u 0 10p
  let vout = v(out)
  let ven = v(en)
  let emf = const.emfpk + 0 * time
  wrdata wake_{$s}.txt vout ven emf
  ac lin 1 2.44g 2.44g
  let vre = real(v(out))
  let vim = imag(v(out))
  wrdata ac_{$s}.txt vre vim
end
.endc
.end
