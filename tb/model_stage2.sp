* Barloop model fit: stage 2 with the gain control against vctrl, at 2.44 GHz
.include ../ip/barloop_core.sp
.include supply.sp
.param vdd=1.8
.csparam vddc={vdd}
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}

* STAGE 1 SIDE
* d1 sits at vdd through Ld; the meter reads stage 2's input current
Vd1 emf 0 dc {vdd} ac 1
Rd1 emf d1m 200
Vmin d1m d1 0

* BLOCKS
X2 d1 out src2 vb2 vdd vss2 stage2
Vmsrc src2 src2m 0
Xsrc src2m src4 0 src_path
X3 src4 vctrl range en vdd 0 gainctl
X4 iref en vb1 vcas vb2 vdd 0 bias

* LOADS
* barloop_core.sp's wire loads on stage 2's nets, and the mixer
Cw_out out 0 25f
Cmix out 0 150f
Cw_vb1 vb1 0 30f
Cw_vcas vcas 0 30f
Cw_vb2 vb2 0 30f
Rw_vss2 vss2 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
setplot const
* 33 points a range, vdd/32 apart, high range first
let i = 0
while i lt 66
  let r = i lt 33
  let k = i - 33 * (i ge 33)
  alter vrng dc = r * vddc
  alter vctl dc = k * vddc / 32
  ac lin 1 2.44g 2.44g
  let rng = const.r
  let vctl = const.k * vddc / 32
  let a2 = v(out) / v(d1)
  let yin = i(vmin) / v(d1)
  let yext = i(vmsrc) / v(src2)
  let a2_re = real(a2)
  let a2_im = imag(a2)
  let yin_re = real(yin)
  let yin_im = imag(yin)
  let yext_re = real(yext)
  let yext_im = imag(yext)
  wrdata stage2.txt rng vctl a2_re a2_im yin_re yin_im yext_re yext_im
  setplot const
  let i = i + 1
end
.endc
.end
