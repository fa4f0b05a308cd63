* SUPPLY
* i(vmvdd) > 0 is current into the IP's vdd pin
Vsup sup 0 {vdd}
Rsup sup vddm 1
Vmvdd vddm vdd 0

* BENCH REFERENCE
* A kit pfet mirror on its own supply, not counted, fed by the ideal 50 uA and left driving in
* power-down; i(vmiref) > 0 is current into the IP's iref pin
Vrsup rsup 0 {vdd}
Iref0 rd 0 50u
XPR1 rd rd rsup rsup sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XPR2 ro rd rsup rsup sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
Vmiref ro iref 0

* CONTROL PINS
* en and range through 1 kohm, vctrl through the AGC DAC's 10 kohm; each deck sets en_s, rng_s, vctl_s
Ren en_s en 1k
Rrng rng_s range 1k
Rctl vctl_s vctrl 10k
