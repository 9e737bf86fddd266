* gm_cell: one transconductor, the OTA with its own common-mode feedback

.subckt gm_cell inp inn outp outn dp dn vcm cmc cmfb ib rng rng_b vdd vss
* The CMFB's output has a pin of its own, which the biquad joins to cmc, so a bench can break
* the common-mode loop outside the cell. The CMFB tails take their gate from the OTA's ib diode,
* so the sense current follows the trim code and the loop stays balanced at every code.
xota inp inn outp outn dp dn cmc ib rng rng_b vdd vss ota_cm
xcmfb outp outn vcm cmfb ib vdd vss cmfb_dda

* wire estimates
cw_cmc cmc vss 4f
.ends gm_cell
