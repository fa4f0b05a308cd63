* barloop -- the amplifier as the radio sees it: the core and its three off-core coils (Q 10).
* Hand-written. Ports: rfin (from the 50 ohm antenna side), out (to the mixer's 150 fF), vctrl, range,
* en, iref, vdd, vss. Needs ip/coil.sp and ip/barloop_core.sp (the benches include them).
*   Lg: input match with Cgs1 + Cex (series resonance at 2.44 GHz, with Ls).
*   Ls: source degeneration, Re(Zin) = wT Ls = 50 ohm.
*   Ld: resonates d1's own capacitance; the tank's Q is set by stage 1's shunt Rd.
.subckt barloop rfin out vctrl range en iref vdd vss
XLg rfin g1 coil l=8.0n q=10
XLs s1 vss coil l=1.2n q=10
XLd vdd d1 coil l=9.8n q=10
Xcore g1 s1 d1 out vctrl range en iref vdd vss barloop_core
.ends barloop
