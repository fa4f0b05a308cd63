* coil -- lumped off-core coil (Lg, Ls, Ld): an inductance with the series loss of a Q of q at 2.44 GHz.
* Hand-written. The coils are bond-wire/SMD parts outside the core; the kit has no inductor model, so
* this is the one ideal L in the design, and its R is the coil's own (noisy) loss, not a drawn resistor.
*   R = 2*pi*2.44 GHz * l / q, so Q = 10 at the band centre (Lg 5.3 nH -> 8.1 ohm, Ls 1 nH -> 1.5 ohm).
.subckt coil a b l=1n q=10
L1 a x {l}
R1 x b {2*3.14159265*2.44e9*l/q}
.ends coil
