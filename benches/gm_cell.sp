* gm_cell: transconductance of one cell in both ranges, from the bias DAC at code 8
.include leaves.sp
.include ../spice/gm_cell.spice

vsup vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15

* code 8: therm_0 to therm_7 high
vhi hi 0 {vdd}
xdac iref hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 ib1 ib2 ib3 ib4 vdd 0 bias_dac
* the other three outputs load a diode each, as their gm_cells would
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1

vcm vcm 0 0.9
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5
.param range_hi=0
vrng rng 0 {vdd*range_hi}
vrngb rng_b 0 {vdd*(1-range_hi)}
xg inp inn outp outn dp dn vcm cm cm ib1 rng rng_b vdd 0 gm_cell

* outputs held at vcm, so the cell's output current is measured
vop outp vcm 0
von outn vcm 0

.control
set num_threads=1
alterparam range_hi=0
reset
ac lin 3 1meg 21meg
let glo = abs((i(vop) - i(von)) / 2)
meas ac g_lo find glo at=1e6
alterparam range_hi=1
reset
ac lin 3 1meg 21meg
let ghi = abs((i(vop) - i(von)) / 2)
let phi = 180 - abs(cph((i(vop) - i(von)) / 2) * 180 / pi)
meas ac g_hi find ghi at=1e6
meas ac lag_hi find phi at=11e6
let g_lo_us = ac1.g_lo * 1e6
let g_hi_us = g_hi * 1e6
let mirror_ratio = g_hi / ac1.g_lo
let lag_hi_deg = lag_hi
print g_lo_us g_hi_us mirror_ratio lag_hi_deg
.endc
