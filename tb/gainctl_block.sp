* Barloop gain-control block bench: the branch's impedance at 2.44 GHz, seen from stage 2's source
.include ../ip/stage2.sp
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

* stage 1's drain sits at vdd through Ld
Vin emf 0 dc {vdd} ac 1
Rin emf in 200
Cmix out 0 150f

* BLOCKS
X2 in out src2 vb2 vdd vss2 stage2
X3 src3 vctrl range en vdd 0 gainctl
X4 iref en vb1 vcas vb2 vdd 0 bias

* WIRING BETWEEN BLOCKS
* the meter sits at stage 2's end of the src wire, so Z holds the wire's 20 fF too
Vmeter src2 srcw 0
Rw_src srcw src3 0.5
Cw_src src3 0 20f
Rw_vss2 vss2 0 0.5
Cw_vb1 vb1 0 30f
Cw_vcas vcas 0 30f
Cw_vb2 vb2 0 30f

.control
set num_threads=1

* branch on: high range, vctrl at vdd
ac lin 1 2.44g 2.44g
let z_on = v(src3) / i(vmeter)
let ron_ohm = real(z_on)
let xon_ohm = imag(z_on)
print ron_ohm xon_ohm

* branch off: vctrl at 0
alter vctl dc = 0
ac lin 1 2.44g 2.44g
let y_off = i(vmeter) / v(src3)
let coff_ff = imag(y_off) / (2 * pi * 2.44e9) * 1e15
let roff_kohm = 1 / real(y_off) / 1e3
print coff_ff roff_kohm
.endc
.end
