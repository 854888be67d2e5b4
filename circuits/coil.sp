* coil: pi model of the oscillator's differential coil (a model, not a drawn cell; it stays outside every block).
* Ports: a b (the two ends; no centre tap: the core's NMOS pair sets the tank common mode).
* L = 1.2 nH differential: with 1.32 pF differential (2.64 pF a side) it resonates at 4.0 GHz; 3.65-4.35 GHz
* needs 1.12-1.58 pF differential, which the varactor pairs, the 3-bit bank and a fixed padding supply.
* Q at 4.0 GHz = Im(Z)/Re(Z) of the whole model = 10.0 (2.925 ohm in series with 1.2 nH alone gives 10.3; the
* substrate branches, 40 fF through 100 ohm at each end, bring it to 10.0).  Parallel tank loss at 4 GHz:
* Q*wL = 302 ohm differential.  Self-resonance 1/(2*pi*sqrt(L*Csub/2)) = 32.5 GHz, far above the band.
.subckt coil a b
ls   a   m   1.2n
rs   m   b   2.925
csa  a   sa  40f
rsa  sa  0   100
csb  b   sb  40f
rsb  sb  0   100
.ends coil
