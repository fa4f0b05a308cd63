.subckt barloop rfin out vctrl range en iref vdd vss
Xcoils rfin g1 s1 d1 vdd vss barloop_coils
Xcore g1 s1 d1 out vctrl range en iref vdd vss barloop_core
.ends barloop

.subckt barloop_coils rfin g1 s1 d1 vdd vss
* OFF-CORE COILS (Q 10)
* Lg: series resonance with Cgs1 + Cex and Cdc at 2.44 GHz; with g1's 67 fF of plate to substrate it
* brings the real part to 50 ohm
XLg rfin g1 coil l=7.95n q=10
* Ls: Re(Zin) = wT Ls = 50 ohm
XLs s1 vss coil l=1.2n q=10
* Ld: resonates d1's own capacitance; stage 1's Rd sets the Q. Less Ld gives up maximum gain for span
* and for IIP3 at minimum gain (doc/failures.md 41)
XLd vdd d1 coil l=8.4n q=10
.ends barloop_coils
