* Barloop headroom bench
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
op
* MARGINS OVER VDSAT
* mirror outputs, replicas and the signal path; diodes and MPC (a series drop, triode at ff) are left out
let mp0_margin_v = @m.xdut.xcore.x4.xmp0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.x4.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
let mp1_margin_v = @m.xdut.xcore.x4.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.x4.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let mp2_margin_v = @m.xdut.xcore.x4.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.x4.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
let mp3_margin_v = @m.xdut.xcore.x4.xmp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.x4.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
let mn1_margin_v = @m.xdut.xcore.x4.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x4.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let m1ra_margin_v = @m.xdut.xcore.x4.xm1ra.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x4.xm1ra.msky130_fd_pr__nfet_01v8[vdsat]
let m2r_margin_v = @m.xdut.xcore.x4.xm2r.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcore.x4.xm2r.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m1_margin_v = @m.xdut.xcore.x1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin_v = @m.xdut.xcore.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcore.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m3_margin_v = @m.xdut.xcore.x2.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x2.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m4_margin_v = @m.xdut.xcore.x2.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x2.xm4.msky130_fd_pr__nfet_01v8[vdsat]
* LEAST MARGIN
let margin_min_v = mp0_margin_v
foreach name mp1 mp2 mp3 mn1 m1ra m2r m1 m2 m3 m4
  let next = {$name}_margin_v
  let margin_min_v = margin_min_v * (margin_min_v le next) + next * (next lt margin_min_v)
end
print mp0_margin_v mp1_margin_v mp2_margin_v mp3_margin_v mn1_margin_v m1ra_margin_v m2r_margin_v m1_margin_v m2_margin_v m3_margin_v m4_margin_v margin_min_v
.endc
.end
