* Nepta testbench fixture: supply, PTAT reference, common mode, source, sampler, static pins
* Each deck sets code_lo, code_hi, range_hi and cload, and drives sp and sn against vref.
* The supply and pins start at supply_start of their level and reach it at t_ramp, and the
* range pin steps by range_step at t_switch. The sampler rests in track (track=1) or hold
* (track=0) and is clocked from t_clock on. The defaults give plain DC levels.

.include ../spice/nepta_lpf.spice
.include ../build/trim_dec/trim_dec.spice

.param supply_start=1 t_ramp=1u range_step=0 t_switch=1
.param track=1 t_clock=1 t_sample=10n t_hold=5n t_edge=1n

vsup vdd 0 pwl(0 {vdd*supply_start} {t_ramp} {vdd})

* bandgap PTAT branch, 10 uA at 27 C
biref vdd iref i=10u*(temper+273.15)/300.15

* ADC reference through 1 kOhm
vref vref 0 0.9
rcm vref vcm 1k

* source, 1 kOhm a side
rsp sp inp 1k
rsn sn inn 1k

* ADC sampler: cload a side on a MIM capacitor behind a transmission gate
* The gate is lvt because standard devices of 20 and 40 um conduct only 36 kOhm at 0.9 V at ss,
* -40 C and 1.62 V. These sizes give 96 Ohm there (104 Ohm at worst, at 0.86 V), 18 Ohm at tt.
* In track each side then loads its output with 5.1 pF at tt, 1.1 pF of it the switch's own.
xsnp outp trk lp 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xspp outp trkb lp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
xsnn outn trk ln 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xspn outn trkb ln vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
* A square MIM that holds cload at typical (2 fF/um^2, 0.19 fF/um of edge, 25 nm edge loss),
* so that the load follows the run's cap corner.
xclp lp 0 sky130_fd_pr__cap_mim_m3_1 w={(sqrt(0.5776+8e15*cload)-0.76)/4+0.025} l={(sqrt(0.5776+8e15*cload)-0.76)/4+0.025} mult=1
xcln ln 0 sky130_fd_pr__cap_mim_m3_1 w={(sqrt(0.5776+8e15*cload)-0.76)/4+0.025} l={(sqrt(0.5776+8e15*cload)-0.76)/4+0.025} mult=1

* sampler clock from the ADC, 1 ns edges through its driver
* trk is high in track, trkb its complement. A session holds the sampler by altering both pulses.
vtrk strk 0 pulse({vdd*track} 0 {t_clock} {t_edge} {t_edge} {t_hold-t_edge} {t_sample})
vtrkb strkb 0 pulse({vdd*(1-track)} {vdd} {t_clock} {t_edge} {t_edge} {t_hold-t_edge} {t_sample})
rtrk strk trk 100
rtrkb strkb trkb 100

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
