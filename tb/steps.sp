* Barloop gain-control steps: three 3 dB vctrl steps in the high range, a return, and the range change at equal gain
.include fixture.sp
.param vdd=1.8
.param v0=0.9 v1=0.9 v2=0.9 v3=0.9 vhi=0.9 vlo=1.6
.csparam vddc={vdd}
.csparam emfpk=2m
* -50 dBm available, as in the wake bench
Vs emf 0 dc 0 ac 1 sin(0 2m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
* the DAC's and the range logic's edges: 2 ns and 1 ns
Vctl vctl_s 0 dc {v0} ac 0 pwl(0 {v0} 50n {v0} 52n {v1} 400n {v1} 402n {v2} 750n {v2} 752n {v3}
+ 1100n {v3} 1102n {vhi} 1300n {vhi} 1302n {vlo})
Vrng rng_s 0 dc {vdd} pwl(0 {vdd} 1300n {vdd} 1301n 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let a = 0
let b = 0
let m = 0
let n = 0
let target = 0
let g_bottom = 0
let g_top = 0
let g_low_top = 0

* VCTRL'S LOAD
* the pin's admittance at 1 MHz in each range, at the middle of the supply, the RF source quiet
alter vs ac = 0
alter vctl ac = 1
alter vctl dc = vddc / 2
alter vrng dc = vddc
ac lin 1 1meg 1meg
let y = (v(vctl_s) - v(vctrl)) / 10e3 / v(vctrl)
let vctrl_cin_hi_pf = imag(y) / (2 * pi * 1e6) * 1e12
print vctrl_cin_hi_pf
destroy
alter vrng dc = 0
ac lin 1 1meg 1meg
let y = (v(vctl_s) - v(vctrl)) / 10e3 / v(vctrl)
let vctrl_cin_lo_pf = imag(y) / (2 * pi * 1e6) * 1e12
print vctrl_cin_lo_pf
destroy
alter vctl ac = 0
alter vs ac = 1

* LEVELS FROM THE CORNER'S OWN .AC
* ends of the high range, and the low range's top
alter vrng dc = vddc
alter vctl dc = 0
ac lin 1 2.44g 2.44g
let const.g_bottom = db(v(out) / 0.5)
destroy
alter vctl dc = vddc
ac lin 1 2.44g 2.44g
let const.g_top = db(v(out) / 0.5)
destroy
alter vrng dc = 0
ac lin 1 2.44g 2.44g
let const.g_low_top = db(v(out) / 0.5)
destroy
let g_mid = (g_top + g_bottom) / 2
* targets: the staircase about the middle of the high range, then equal gain in the high and the low range
compose targets values 4.5 1.5 (0-1.5) (0-4.5) 0 0
let targets = targets + g_mid
let targets[4] = g_low_top - 1
let targets[5] = g_low_top - 1
compose ranges values 1 1 1 1 1 0
let found = targets * 0

* vctrl for each target by bisection, 12 halvings (0.44 mV at 1.8 V)
let k = 0
while k lt 6
  alter vrng dc = ranges[k] * vddc
  let target = targets[k]
  let a = 0
  let b = vddc
  let n = 0
  while n lt 12
    let m = (a + b) / 2
    alter vctl dc = m
    ac lin 1 2.44g 2.44g
    if db(v(out) / 0.5) gt const.target
      let const.b = const.m
    else
      let const.a = const.m
    end
    destroy
    let n = n + 1
  end
  let found[k] = (a + b) / 2
  let k = k + 1
end
print g_bottom g_top g_low_top targets found

* the .ac gain at each event's final setting
let ac_db = targets * 0
let k = 1
while k lt 6
  alter vrng dc = ranges[k] * vddc
  alter vctl dc = found[k]
  ac lin 1 2.44g 2.44g
  let const.m = db(v(out) / 0.5)
  destroy
  let ac_db[k] = m
  let k = k + 1
end
let v0 = found[0]
let v1 = found[1]
let v2 = found[2]
let v3 = found[3]
let vhi = found[4]
let vlo = found[5]
alterparam v0 = $&v0
alterparam v1 = $&v1
alterparam v2 = $&v2
alterparam v3 = $&v3
alterparam vhi = $&vhi
alterparam vlo = $&vlo
reset

* THE RECORD
tran 20p 1.6u 0 20p
let vout = v(out)
let emf = const.emfpk + 0 * time
wrdata steps.txt vout emf
echo "kind start stop ac_db" > events.txt
setplot const
let e1 = ac_db[1]
let e2 = ac_db[2]
let e3 = ac_db[3]
let e4 = ac_db[4]
let e5 = ac_db[5]
echo 0 50e-9 400e-9 $&e1 >> events.txt
echo 0 400e-9 750e-9 $&e2 >> events.txt
echo 0 750e-9 1100e-9 $&e3 >> events.txt
echo 2 1100e-9 1300e-9 $&e4 >> events.txt
echo 1 1300e-9 1600e-9 $&e5 >> events.txt
.endc
.end
