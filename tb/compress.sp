* Barloop compression bench: one 2.44 GHz tone stepped in available power, at one gain setting
.include fixture.sp
.param vdd=1.8
* gain setting: rng 1 high range, 0 low; ctl 1 vctrl at vdd, 0 at 0 V
.param rng=1 ctl=1
* Levels in dBm available from the 50 ohm source. After a step the gain is within 0.01 dB in about 8
* cycles, and measure/compress.py compares a level's last 8 cycles with the 8 before, so each is held 24
.param pfirst=-45 plast=-5 pstep=1 cycles=24
.param hold={cycles / 2.44g}
* a quarter cycle past the last level, so that its last whole cycle is in the record
.param tstop={((plast - pfirst) / pstep + 1) * hold + 0.25 / 2.44g}
.param tstep={1 / 2.44g / 64}
.csparam tstop={tstop} tstep={tstep}

* SOURCE
* EMF peak 2 sqrt(2 * 50 ohm * P), stepping at whole cycles, where the tone crosses zero
Bamp amp 0 v = 2 * sqrt(100 * pow(10, (min({pfirst} + {pstep} * floor(time / {hold}), {plast}) - 30) / 10))
Bemf emf 0 v = v(amp) * sin(2 * pi * 2.44g * time)
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {rng * vdd}
Vctl vctl_s 0 {ctl * vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TERMINAL NETS
* The rated transistors' nets are read from the deck that signoff simulates, run.sp. Sourcing the
* list loads an empty circuit as well, which remcirc drops again
shell PYTHONPATH=$ROOT python3 -m measure.terminals run.sp barloop terminals.sp
source terminals.sp
remcirc
save out amp $terminals

* SWEEP
* At a step limit of 1/24 of the period ngspice cut a step now and then, which moved the samples
* within the cycle and the envelope of a clipped tone by up to 0.7 dB. At 1/64 it cuts none, and the
* gain is within 0.04 dB of a run at 1/128
tran $&tstep $&tstop 0 $&tstep
let vout = v(out)
let emfpk = v(amp)
wrdata compress.txt vout emfpk
wrdata terminals.txt emfpk $terminals
.endc
.end
