* ============================================================================
* coil.spice   lumped degeneration coil, Q of 10 at 5.2 GHz
* ============================================================================
* The kit has no inductor model for ngspice, and the coils sit outside the
* layout, so each one is a series L and R with R = 2 pi 5.2 GHz L / 10.

.subckt coil a b l=600p
L1 a mid {l}
R1 mid b {2*3.14159265*5.2e9*l/10}
.ends coil
