* Known answer for measure/noise.py: a matched 3 dB resistive T pad between a noiseless 50 ohm source
* and a noiseless 50 ohm load. Its noise factor is F = 1 + (L - 1) T / 290 with L = 10^0.3 and T the
* pad's temperature (given by the test as .temp). Run by tests/test_noise.py.
.param rser=8.5487 rsh=141.93
Vs emf 0 dc 0 ac 1
Rsrc emf in 50 noisy=0
R1 in mid {rser}
R2 mid 0 {rsh}
R3 mid out {rser}
Rload out 0 50 noisy=0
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
