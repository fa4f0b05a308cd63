* Barloop gain bench: gain at 2.44 GHz against vctrl in both ranges
.include fixture.sp
.param vdd=1.8
.csparam vddc={vdd}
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
set appendwrite
op
let out_dc = v(out)
let ivdd_ma = i(vmvdd) * 1e3
print out_dc ivdd_ma
setplot const
* the sweep: 33 points in the high range, then 33 in the low range
* the reruns: low range at 0 (just after vdd), high at vdd, high at 0, low at vdd
compose rerun_r values 0 1 1 0
compose rerun_k values 0 32 0 32
let i = 0
while i lt 70
  let r = (i lt 33) + (i ge 66) * rerun_r[(i - 66) * (i ge 66)]
  let k = (i lt 33) * i + (i ge 33) * (i lt 66) * (i - 33) + (i ge 66) * rerun_k[(i - 66) * (i ge 66)]
  alter vrng dc = r * vddc
  alter vctl dc = k * vddc / 32
  ac lin 1 2.44g 2.44g
  let rng = const.r
  let vctl = const.k * vddc / 32
  let pass = const.i ge 66
  let vre = real(v(out))
  let vim = imag(v(out))
  wrdata gain.txt rng vctl pass vre vim
  setplot const
  let i = i + 1
end
.endc
.end
