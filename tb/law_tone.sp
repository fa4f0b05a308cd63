* Barloop gain law with a tone: the settled gain at -50 dBm across the high range's onset
.include fixture.sp
.param vdd=1.8
.csparam vddc={vdd}
.csparam emfpk=2m
* part 0, 1 or 2 runs that third of the sweep, sharing its end points with the next, so that three
* runs side by side judge every step; -1 runs the whole sweep
.param part=-1
.csparam partc={part}
* -50 dBm available, as in the wake and steps benches
Vs emf 0 dc 0 ac 1 sin(0 2m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
setplot const
let a = 0
let b = 0
let m = 0
let n = 0
let target = 0
let g_bottom = 0
let g_top = 0
let setting = 0
let g_ac = 0
let first = 0
let last = 0

* ONSET FROM THE CORNER'S OWN .AC
* 35 to 70 % of the high range's span in dB, where the wide segment turns on
alter vctl dc = 0
ac lin 1 2.44g 2.44g
let const.g_bottom = db(v(out) / 0.5)
destroy
alter vctl dc = vddc
ac lin 1 2.44g 2.44g
let const.g_top = db(v(out) / 0.5)
destroy
compose shares values 0.35 0.7
let ends = shares * 0
let k = 0
while k lt 2
  let target = g_bottom + shares[k] * (g_top - g_bottom)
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
  let ends[k] = (a + b) / 2
  let k = k + 1
end
let count = floor((ends[1] - ends[0]) / 15m) + 2
let pitch = (ends[1] - ends[0]) / (count - 1)
let first = 0
let last = count - 1
if partc ge 0
  let first = floor(partc * (count - 1) / 3)
  let last = floor((partc + 1) * (count - 1) / 3)
end
print g_bottom g_top ends count pitch first last

* THE SWEEP
* Each point starts from its own operating point and keeps the last 200 ns of 400 ns; measure/law_tone.py
* checks that the two 100 ns halves agree
echo "point vctrl ac_db" > points.txt
let i = 0
while i le last - first
  let setting = ends[0] + (first + i) * pitch
  alter vctl dc = setting
  ac lin 1 2.44g 2.44g
  let const.g_ac = db(v(out) / 0.5)
  destroy
  tran 8p 400n 200n 8p
  let vout = v(out)
  let point = const.i + 0 * time
  let emf = const.emfpk + 0 * time
  wrdata tone.txt point vout emf
  destroy
  setplot const
  echo $&i $&setting $&g_ac >> points.txt
  let i = i + 1
end
.endc
.end
