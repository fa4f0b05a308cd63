* Barloop freq bench: S11, gain and noise figure from 1 to 4 GHz at maximum and minimum gain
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
* default sparse solver: KLU breaks .noise
* setting 1: range high, vctrl = vdd; setting 0: range low, vctrl = 0
foreach s 1 0
  alter vrng dc = $s * vddc
  alter vctl dc = $s * vddc
  ac lin 301 1g 4g
  let vre = real(v(out))
  let vim = imag(v(out))
  let rre = real(v(rfin))
  let rim = imag(v(rfin))
  wrdata ac_{$s}.txt vre vim rre rim
  noise v(out) vs lin 301 1g 4g
* noise leaves its integrated plot current; the spectrum is the plot before it
  setplot previous
  wrdata noise_{$s}.txt inoise_spectrum
end
.endc
.end
