* Barloop two-tone bench: 2.42 and 2.46 GHz of equal available power, stepped, at minimum gain
.include fixture.sp
.param vdd=1.8
* gain setting: low range, vctrl at 0 V
.param rng=0 ctl=0
* Levels of each tone in dBm available from the 50 ohm source. The tones and their IM3 products at
* 2.38 and 2.50 GHz are multiples of 20 MHz, so a 100 ns window holds whole periods of each, two bins
* apart. measure/twotone.py reads a level's last window and compares it with the one before, so each
* level is held three windows: one to settle after the step, two to read
.param pfirst=-45 plast=-35 pstep=5 window=100n
.param hold={3 * window}
.param tstop={((plast - pfirst) / pstep + 1) * hold}
* 1/64 of the period of 2.50 GHz, the highest product read, and 16000 steps to a window
.param tstep={1 / 2.5g / 64}
.csparam tstop={tstop} tstep={tstep}

* SOURCE
* Each tone's EMF peak is 2 sqrt(2 * 50 ohm * P). The levels step at whole windows, where both tones
* cross zero together
Bamp amp 0 v = 2 * sqrt(100 * pow(10, (min({pfirst} + {pstep} * floor(time / {hold}), {plast}) - 30) / 10))
Bemf emf 0 v = v(amp) * (sin(2 * pi * 2.42g * time) + sin(2 * pi * 2.46g * time))
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {rng * vdd}
Vctl vctl_s 0 {ctl * vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out amp

* SWEEP
* The step limit is that of tb/compress.sp, 1/64 of a period, where ngspice cuts no step
tran $&tstep $&tstop 0 $&tstep
let vout = v(out)
let emfpk = v(amp)
wrdata twotone.txt vout emfpk
.endc
.end
