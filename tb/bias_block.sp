* Barloop bias block bench: settling of vb1, vcas and vb2 after en rises, loaded by its real neighbours
.include ../ip/coil.sp
.include ../ip/stage1.sp
.include ../ip/stage2.sp
.include ../ip/gainctl.sp
.include ../ip/bias.sp
.param vdd=1.8

* SUPPLY AND BENCH REFERENCE
Vsup sup 0 {vdd}
Rsup sup vddm 1
Vmvdd vddm vdd 0
Vrsup rsup 0 {vdd}
Iref0 rd 0 50u
XPR1 rd rd rsup rsup sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XPR2 ro rd rsup rsup sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
Vmiref ro iref 0

* PINS
Ven en_s 0 dc 0 pwl(0 0 100n 0 101n {vdd})
Ren en_s en 1k
Vrng rng_s 0 {vdd}
Rrng rng_s range 1k
Vctl vctl_s 0 {vdd}
Rctl vctl_s vctrl 10k
Vs emf 0 0
Rsrc emf rfin 50
Cmix out 0 150f

* COILS AND CORE
XLg rfin g1 coil l=8.0n q=10
XLs s1 0 coil l=1.2n q=10
XLd vdd d1 coil l=9.8n q=10
X1 g1 s1 d1 vb1 vcas vdd 0 stage1
X2 d1 out src2 vb2 vdd vss2 stage2
X3 src3 vctrl range vdd 0 gainctl
Vmbias vdd vdd_bias 0
X4 iref en vb1 vcas vb2 vdd_bias 0 bias

* WIRING BETWEEN BLOCKS
Cw_g1 g1 0 30f
Cw_s1 s1 0 30f
Cw_d1 d1 0 40f
Cw_out out 0 25f
Cw_vctrl vctrl 0 15f
Cw_range range 0 15f
Cw_en en 0 15f
Cw_iref iref 0 15f
Cw_vb1 vb1 0 30f
Cw_vcas vcas 0 30f
Cw_vb2 vb2 0 30f
Cw_src src3 0 20f
Rw_src src2 src3 0.5
Rw_vss2 vss2 0 0.5

.control
set num_threads=1
tran 1n 2u 0 1n

* en's 50 % crossing: the first sample above vdd / 2
let half = vecmax(v(sup)) / 2
let t_en = vecmin(time + 1 * (v(en) lt half))

* last sample outside +-1 % of the value at the end of the run, 1.9 us after en
let last = length(time) - 1
let vb1_final = v(vb1)[last]
let vcas_final = v(vcas)[last]
let vb2_final = v(vb2)[last]
let t_vb1 = vecmax(time * (abs(v(vb1) - vb1_final) gt 0.01 * vb1_final))
let t_vcas = vecmax(time * (abs(v(vcas) - vcas_final) gt 0.01 * vcas_final))
let t_vb2 = vecmax(time * (abs(v(vb2) - vb2_final) gt 0.01 * vb2_final))
let t_last = t_vb1
if t_vcas > t_last
  let t_last = t_vcas
end
if t_vb2 > t_last
  let t_last = t_vb2
end
let t_settle_us = (t_last - t_en) * 1e6
print t_settle_us

* settled levels; meter currents into the IP and into the bias block's vdd pin
let vb1_v = vb1_final
let vcas_v = vcas_final
let vb2_v = vb2_final
let iref_ua = i(vmiref)[last] * 1e6
let ibias_ua = i(vmbias)[last] * 1e6
let ivdd_ma = i(vmvdd)[last] * 1e3
print vb1_v vcas_v vb2_v iref_ua ibias_ua ivdd_ma
.endc
.end
