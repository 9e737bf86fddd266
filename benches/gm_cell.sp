* gm_cell: transconductance of one cell in both ranges, from the bias DAC at code 8
.include leaves.sp

vsup vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15

* code 8: therm_0 to therm_7 high
vhi hi 0 {vdd}
xdac iref hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 ib1 ib2 ib3 ib4 vdd 0 bias_dac

vcm vcm 0 0.9
.param range_hi=0
vrng rng 0 {vdd*range_hi}
vrngb rng_b 0 {vdd*(1-range_hi)}

* the cell, driven through 1 kOhm a side
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xg inp inn outp outn dp dn vcm cm cm ib1 rng rng_b vdd 0 gm_cell

* the DAC's other outputs each bias a gm_cell, inputs at vcm through 1 kOhm, outputs held at vcm
rp2 vcm inp2 1k
rn2 vcm inn2 1k
rp3 vcm inp3 1k
rn3 vcm inn3 1k
rp4 vcm inp4 1k
rn4 vcm inn4 1k
xg2 inp2 inn2 outp2 outn2 dp2 dn2 vcm cm2 cm2 ib2 rng rng_b vdd 0 gm_cell
xg3 inp3 inn3 outp3 outn3 dp3 dn3 vcm cm3 cm3 ib3 rng rng_b vdd 0 gm_cell
xg4 inp4 inn4 outp4 outn4 dp4 dn4 vcm cm4 cm4 ib4 rng rng_b vdd 0 gm_cell
vop2 outp2 vcm 0
von2 outn2 vcm 0
vop3 outp3 vcm 0
von3 outn3 vcm 0
vop4 outp4 vcm 0
von4 outn4 vcm 0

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
