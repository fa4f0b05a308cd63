* Barloop noise bench: noise figure at maximum gain (range high, vctrl = vdd) at 2.44 GHz (hand-written).
* .noise with the 50 ohm source resistor noiseless (noisy=0): ngspice's input-referred noise is then
* the amplifier's alone, and F = 1 + inoise^2 / (4 k 290 50) (measure/noise.py reads noise.txt).
* The default sparse solver is kept (KLU breaks .noise). The contributions over a 10 MHz band at
* 2.44 GHz go to contrib.txt, and measure/noise.py prints the largest shares for the record.
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50 noisy=0
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 1 2.44g 2.44g
wrdata noise.txt inoise_spectrum
noise v(out) vs lin 2 2.435g 2.445g 1
print all > contrib.txt
.endc
.end
