* Lumped coil
* Series R sets Q = 15 at 60 GHz; it is an ordinary resistor, so it is noisy
* in .noise and also drops DC in the emitter and collector returns.
.subckt coil a b l=100p
L1 a mid {l}
R1 mid b {6.283185307*60e9*l/15}
.ends coil
