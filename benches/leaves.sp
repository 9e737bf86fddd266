* Nepta leaf cells drawn in xschem and not laid out; sign-off puts its own netlists in their place.
* gm_cell is drawn, and only sign-off supplies it.
.include ../build/xschem/bias_dac.spice
