* Barloop bench fixture (hand-written), included by the decks of tb/.
* The amplifier as the radio sees it, with its bench supply and bench reference:
*  - vdd from the corner's supply through 1 ohm and a 0 V meter Vmvdd into the IP's vdd pin:
*    i(vmvdd) > 0 is current INTO the IP.
*  - iref from the bench reference: a kit pfet mirror on its own supply (rsup, not counted), fed by the
*    ideal 50 uA and left driving in power-down; its output reaches the IP's iref pin through the 0 V
*    meter Vmiref: i(vmiref) > 0 is current INTO the IP.
*  - en and range through 1 kohm, vctrl through 10 kohm (an AGC DAC). Each deck adds the sources
*    en_s, rng_s, vctl_s, the rf source or ports, and the mixer's 150 fF on out.
.include ../ip/coil.sp
.include ../ip/barloop_core.sp
.include ../ip/barloop.sp
Vsup sup 0 {vdd}
Rsup sup vddm 1
Vmvdd vddm vdd 0
Vrsup rsup 0 {vdd}
Iref0 rd 0 50u
XPR1 rd rd rsup rsup sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XPR2 ro rd rsup rsup sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
Vmiref ro iref 0
Ren en_s en 1k
Rrng rng_s range 1k
Rctl vctl_s vctrl 10k
XDUT rfin out vctrl range en iref vdd 0 barloop
