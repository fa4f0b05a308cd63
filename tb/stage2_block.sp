* Barloop stage 2 block bench: gain at 2.44 GHz at maximum setting, with the gain control and the bias beside it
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
Ven en_s 0 {vdd}
Ren en_s en 1k
Vrng rng_s 0 {vdd}
Rrng rng_s range 1k
Vctl vctl_s 0 {vdd}
Rctl vctl_s vctrl 10k

* SOURCE AND LOAD
* stage 1's drain sits at vdd through its coil, so the source's DC is vdd
Vs emf 0 dc {vdd} ac 1
Rsrc emf in 200
Cmix out 0 150f

* BLOCKS
X2 in out src2 vb2 vdd 0 stage2
X3 src3 vctrl range en vdd 0 gainctl
X4 iref en vb1 vcas vb2 vdd 0 bias

* SRC WIRE
Cw_src src3 0 20f
Rw_src src2 src3 0.5

.control
set num_threads=1
op
let src_v = v(src2)
let out_v = v(out)
let ivdd_ma = i(vmvdd) * 1e3
print src_v out_v ivdd_ma
ac lin 1 2.44g 2.44g
let gain_max_db = db(v(out)) - db(v(emf) / 2)
print gain_max_db
.endc
.end
