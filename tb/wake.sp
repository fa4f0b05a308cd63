* Barloop wake bench: enable to within 1 dB of the small-signal gain, at one setting of the high range
.include fixture.sp
.param vdd=1.8
* setting: ctl 1 vctrl at vdd (maximum gain), 0.5 the middle of the high range's law, found from this
* corner's own .ac; signoff/barloop.toml runs each in its own run
.param ctl=1
.csparam ctlc={ctl}
.param tstop={ctl < 1 ? 1.03e-6 : 2.03e-6}
.csparam tstopc={tstop}
* -50 dBm available: at -40 dBm the tone itself compressed the settled gain by 0.17 dB at ss_cold
.csparam emfpk=2m
.csparam vddc={vdd}
Vs emf 0 dc 0 ac 1 sin(0 2m 2.44g)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out en

* MIDDLE OF THE HIGH RANGE
* vctrl where the .ac gain is halfway in dB between the range's ends, by 12 halvings
setplot const
let g_mid = 0
let a = 0
let b = vddc
let m = 0
let n = 0
if ctlc lt 1
  alter vctl dc = 0
  ac lin 1 2.44g 2.44g
  let const.g_mid = db(v(out) / 0.5) / 2
  destroy
  alter vctl dc = vddc
  ac lin 1 2.44g 2.44g
  let const.g_mid = const.g_mid + db(v(out) / 0.5) / 2
  destroy
  while n lt 12
    let m = (a + b) / 2
    alter vctl dc = m
    ac lin 1 2.44g 2.44g
    if db(v(out) / 0.5) gt const.g_mid
      let const.b = const.m
    else
      let const.a = const.m
    end
    destroy
    let n = n + 1
  end
  let m = (a + b) / 2
  alter vctl dc = m
  print g_mid m
end
* The record ends 2.01 us after en's 50 % crossing at maximum gain, so a wake slower than the row's
* 2 us fails. In the middle of the law it ends 1.01 us after, to save CI's time, and measure/wake.py
* fails that run outright if the envelope has not settled by then.
* The step sets how far the settled envelope sits under the .ac gain, growing about as h^2: at
* maximum gain 0.075 / 0.14 / 0.19 dB at ss_cold and 0.081 / 0.15 / 0.20 dB at ss_hot for 10 / 20 /
* 25 ps, against measure/envelope.py's 0.3 dB; 20 ps keeps 0.15 dB of it and runs in about 2.5 min
tran 20p $&tstopc 0 20p
let vout = v(out)
let ven = v(en)
let emf = const.emfpk + 0 * time
wrdata wake.txt vout ven emf
ac lin 1 2.44g 2.44g
let vre = real(v(out))
let vim = imag(v(out))
wrdata ac.txt vre vim
.endc
.end
