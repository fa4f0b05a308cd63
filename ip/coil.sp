.subckt coil a b l=1n q=10
* The coils are parts outside the core and the kit has no inductor model, so this is the one ideal L
* in the design; R is the coil's own loss at the band centre, Q = q at 2.44 GHz
L1 a x {l}
R1 x b {2*3.14159265*2.44e9*l/q}
.ends coil
