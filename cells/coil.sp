* Lumped coil
* Series R sets Q = 15 at 60 GHz; it is an ordinary resistor, so it is noisy
* in .noise and also drops DC in the emitter and collector returns.
* lstrap and rstrap add the drawn strap in series with the coil. They leave
* the coil's own Q at 15, and their defaults of 0 leave the coil unchanged.
.subckt coil a b l=100p lstrap=0 rstrap=0
L1 a mid {l+lstrap}
R1 mid b {6.283185307*60e9*l/15+rstrap}
.ends coil
