* Barloop bias block bench: settling of vb1, vcas and vb2 after en rises, loaded by its real neighbours
.include ../ip/stage1.sp
.include ../ip/stage2.sp
.include ../ip/gainctl.sp
.include ../ip/bias.sp
.include fixture.sp
.param vdd=1.8

* PINS
Ven en_s 0 dc 0 pwl(0 0 100n 0 101n {vdd})
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
Vs emf 0 0
Rsrc emf rfin 50
Cmix out 0 150f

.control
set num_threads=1
tran 1n 2u 0 1n

* en's 50 % crossing: the first sample above vdd / 2
let half = vecmax(v(sup)) / 2
let t_en = vecmin(time + 1 * (v(en) lt half))

* last sample outside +-1 % of the value at the end of the run, 1.9 us after en
let last = length(time) - 1
let vb1_final = v(xdut.xcore.vb1)[last]
let vcas_final = v(xdut.xcore.vcas)[last]
let vb2_final = v(xdut.xcore.vb2)[last]
let t_vb1 = vecmax(time * (abs(v(xdut.xcore.vb1) - vb1_final) gt 0.01 * vb1_final))
let t_vcas = vecmax(time * (abs(v(xdut.xcore.vcas) - vcas_final) gt 0.01 * vcas_final))
let t_vb2 = vecmax(time * (abs(v(xdut.xcore.vb2) - vb2_final) gt 0.01 * vb2_final))
let t_last = t_vb1
if t_vcas > t_last
  let t_last = t_vcas
end
if t_vb2 > t_last
  let t_last = t_vb2
end
let t_settle_us = (t_last - t_en) * 1e6
print t_settle_us

* settled levels; meter currents into the IP
let vb1_v = vb1_final
let vcas_v = vcas_final
let vb2_v = vb2_final
let iref_ua = i(vmiref)[last] * 1e6
let ivdd_ma = i(vmvdd)[last] * 1e3
print vb1_v vcas_v vb2_v iref_ua ivdd_ma
.endc
.end
