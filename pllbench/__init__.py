"""Bench support of the 4.0 GHz sampling-clock PLL: ngspice runs at a corner and the measurements read from them."""
