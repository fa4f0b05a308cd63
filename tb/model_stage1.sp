* Barloop model fit: stage 1 with its coils, as a Norton source at d1, at 2.44 GHz
.include ../ip/coil.sp
.include ../ip/barloop.sp
.include ../ip/barloop_core.sp
.include supply.sp
.param vdd=1.8
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 0
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50

* BLOCKS
Xcoils rfin g1 s1 d1 vdd 0 barloop_coils
Xm1 g1 g1_m1 s1 s1_m1 m1_paths
X1 g1_m1 s1_m1 d1 vb1 vcas vdd 0 stage1
X4 iref en vb1 vcas vb2 vdd 0 bias
Itest 0 d1 dc 0 ac 0

* LOADS
* barloop_core.sp's wire loads on stage 1's nets
Cw_g1 g1 0 30f
Cw_s1 s1 0 30f
Cw_d1 d1 0 40f
Cw_vb1 vb1 0 30f
Cw_vcas vcas 0 30f
Cw_vb2 vb2 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* open-circuit d1 for 1 V of source EMF, then d1's impedance with the source quiet
ac lin 1 2.44g 2.44g
let voc_re = real(v(d1))
let voc_im = imag(v(d1))
wrdata stage1.txt voc_re voc_im
alter vs ac = 0
alter itest ac = 1
ac lin 1 2.44g 2.44g
let zd1_re = real(v(d1))
let zd1_im = imag(v(d1))
wrdata stage1.txt zd1_re zd1_im
.endc
.end
