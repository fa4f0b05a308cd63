* Barloop headroom bench
.include fixture.sp
.param vdd=1.8
Vs emf 0 dc 0 ac 1
Rsrc emf rfin 50
Cmix out 0 150f
Ven en_s 0 {vdd}
Vrng rng_s 0 {vdd}
Vctl vctl_s 0 {vdd}
.control
set num_threads=1

* DEVICE FINGERS
* The extraction names the drawn blocks' devices anew, one a finger, so measure/headroom.py finds
* them by their nets in the deck that signoff simulates, run.sp. Sourcing the list loads an empty
* circuit as well, which remcirc drops again
shell PYTHONPATH=$ROOT python3 -m measure.headroom run.sp headroom_devices.sp
source headroom_devices.sp
remcirc

op

* VDS AND VDSAT OF EVERY FINGER
echo "index vds vdsat" > headroom.txt
let index = 0
foreach device $headroom_devices
  let vds = @{$device}[vds]
  let vdsat = @{$device}[vdsat]
  echo "$&index $&vds $&vdsat" >> headroom.txt
  let index = index + 1
end
.endc
.end
