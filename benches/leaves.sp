* Nepta leaf cells as netlisted from xschem; sign-off puts its own netlists in their place
.include ../build/xschem/ota_cm.spice
.include ../build/xschem/cmfb_dda.spice
.include ../build/xschem/bias_dac.spice
