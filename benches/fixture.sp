* Nepta testbench fixture: supply, PTAT reference, common mode, source, sampler, static pins
* Each deck sets code_lo, code_hi, range_hi and cload, and drives sp and sn against vref.
* The supply and pins start at supply_start of their level and reach it at t_ramp, and the
* range pin steps by range_step at t_switch. The defaults give plain DC levels.

.include ../spice/nepta_lpf.spice
.include ../spice/gm_cell.spice
.include ../build/trim_dec/trim_dec.spice

.param supply_start=1 t_ramp=1u range_step=0 t_switch=1

vsup vdd 0 pwl(0 {vdd*supply_start} {t_ramp} {vdd})

* bandgap PTAT branch, 10 uA at 27 C
biref vdd iref i=10u*(temper+273.15)/300.15

* ADC reference through 1 kOhm
vref vref 0 0.9
rcm vref vcm 1k

* source, 1 kOhm a side
rsp sp inp 1k
rsn sn inn 1k

* sampler in track: 2 pF differential as 4 pF a side through 100 Ohm
rlp outp lp 100
rln outn ln 100
clp lp 0 {cload}
cln ln 0 {cload}

* static pins through 1 kOhm
vtl0 stl0 0 pwl(0 {vdd*supply_start*(floor(code_lo/1)-2*floor(code_lo/2))} {t_ramp} {vdd*(floor(code_lo/1)-2*floor(code_lo/2))})
vtl1 stl1 0 pwl(0 {vdd*supply_start*(floor(code_lo/2)-2*floor(code_lo/4))} {t_ramp} {vdd*(floor(code_lo/2)-2*floor(code_lo/4))})
vtl2 stl2 0 pwl(0 {vdd*supply_start*(floor(code_lo/4)-2*floor(code_lo/8))} {t_ramp} {vdd*(floor(code_lo/4)-2*floor(code_lo/8))})
vtl3 stl3 0 pwl(0 {vdd*supply_start*floor(code_lo/8)} {t_ramp} {vdd*floor(code_lo/8)})
vth0 sth0 0 pwl(0 {vdd*supply_start*(floor(code_hi/1)-2*floor(code_hi/2))} {t_ramp} {vdd*(floor(code_hi/1)-2*floor(code_hi/2))})
vth1 sth1 0 pwl(0 {vdd*supply_start*(floor(code_hi/2)-2*floor(code_hi/4))} {t_ramp} {vdd*(floor(code_hi/2)-2*floor(code_hi/4))})
vth2 sth2 0 pwl(0 {vdd*supply_start*(floor(code_hi/4)-2*floor(code_hi/8))} {t_ramp} {vdd*(floor(code_hi/4)-2*floor(code_hi/8))})
vth3 sth3 0 pwl(0 {vdd*supply_start*floor(code_hi/8)} {t_ramp} {vdd*floor(code_hi/8)})
vrg srg 0 pwl(0 {vdd*supply_start*range_hi} {t_ramp} {vdd*range_hi} {t_switch} {vdd*range_hi}
+ {t_switch+1n} {vdd*(range_hi+range_step)})
rtl0 stl0 tl0 1k
rtl1 stl1 tl1 1k
rtl2 stl2 tl2 1k
rtl3 stl3 tl3 1k
rth0 sth0 th0 1k
rth1 sth1 th1 1k
rth2 sth2 th2 1k
rth3 sth3 th3 1k
rrg srg rg 1k

xip inp inn outp outn vcm iref tl0 tl1 tl2 tl3 th0 th1 th2 th3 rg vdd 0 nepta_lpf
