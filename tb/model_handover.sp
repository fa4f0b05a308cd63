* Barloop handover bench: gain at 2.44 GHz at the model's handover vctrl in each range
.include fixture.sp
.param vdd=1.8
* the model bench sets both from the model's testbench
.param lo_v=0 hi_v=0
.csparam vddc={vdd} lo_vc={lo_v} hi_vc={hi_v}
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 0
Vctl vctl_s 0 {lo_v}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* low range first, then high
compose setting_r values 0 1
let i = 0
while i lt 2
  let r = setting_r[i]
  alter vrng dc = r * vddc
  alter vctl dc = (1 - r) * lo_vc + r * hi_vc
  ac lin 1 2.44g 2.44g
  let rng = const.r
  let vctl = (1 - const.r) * const.lo_vc + const.r * const.hi_vc
  let vre = real(v(out))
  let vim = imag(v(out))
  wrdata handover.txt rng vctl vre vim
  setplot const
  let i = i + 1
end
.endc
.end
