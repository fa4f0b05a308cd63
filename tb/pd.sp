* Barloop pd bench: power-down current with en low from power-up, from a transient (hand-written).
* 1 us transient with en held low; measure/power.py averages the last 200 ns of supply.txt: the
* vdd-pin and iref-pin meter currents (into the IP). The bench reference keeps driving the iref pin.
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 0
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1u
let ivdd = i(vmvdd)
let iiref = i(vmiref)
wrdata supply.txt ivdd iiref
.endc
.end
