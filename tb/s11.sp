* Barloop s11 bench: input reflection at every gain setting
.include fixture.sp
.param vdd=1.8
.csparam vddc={vdd}
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
setplot const
let i = 0
while i lt 18
  let r = i lt 9
  let k = i - 9 * (i ge 9)
  alter vrng dc = r * vddc
  alter vctl dc = k * vddc / 8
  ac lin 17 2.40g 2.48g
  let setting = const.i + 0 * frequency
  let vre = real(v(rfin))
  let vim = imag(v(rfin))
  wrdata s11.txt setting vre vim
  setplot const
  let i = i + 1
end
.endc
.end
