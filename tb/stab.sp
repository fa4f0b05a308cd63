* Barloop stab bench: Rollett K and delta at both ends of each range
.include fixture.sp
.param vdd=1.8
.csparam vddc={vdd}
* rfin sits at 0 V through port 1, as through the 50 ohm source of the other benches: behind a DC
* block, rfin and g1 would float, and the operating point came only from ngspice's transient fallback
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Cb2 out p2 1n
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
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
compose set_r values 1 1 0 0
compose set_k values 1 0 1 0
let i = 0
while i lt 4
  alter vrng dc = set_r[i] * vddc
  alter vctl dc = set_k[i] * vddc
  sp dec 20 0.1g 10g
  let setting = const.i + 0 * frequency
  let s11re = real(s_1_1)
  let s11im = imag(s_1_1)
  let s21re = real(s_2_1)
  let s21im = imag(s_2_1)
  let s12re = real(s_1_2)
  let s12im = imag(s_1_2)
  let s22re = real(s_2_2)
  let s22im = imag(s_2_2)
  wrdata stab.txt setting s11re s11im s21re s21im s12re s12im s22re s22im
  setplot const
  let i = i + 1
end
.endc
.end
